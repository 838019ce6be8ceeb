# Sequencer through the OpenROAD flow

## Setup

selftest_seq is taken through the stock OpenROAD flow on the sky130hd platform (sky130_fd_sc_hd) by flow/run.sh. The design settings are in flow/config.mk and the constraints in flow/constraint.sdc. The script clears its work folder (build/flow, or FLOW_WORK), runs the flow's finish and drc targets on two threads, and then times the final netlist with its extracted parasitics (6_final.v, 6_final.spef) in one OpenSTA session for each corner (flow/sta.tcl). The flow's lvs target fails as installed and is not run. LVS of the sequencer is not part of this bench.

| setting | value |
|---|---|
| clock | clk, 10 ns (100 MHz), 0.1 ns uncertainty, propagated once the tree is built |
| inputs and outputs | 2 ns of the period outside, driven by buf_2, 10 fF load |
| derate | 0.95 early and 1.05 late on every cell and net |
| corners | slow: ss, 100 °C, 1.60 V; fast: ff, −40 °C, 1.95 V |
| repair margins | 0.1 ns for setup and for hold |
| core utilisation | 30%, placement density 0.6 |
| front end | read_slang, for the SystemVerilog of the sequencer |

The flow repairs both corners because CORNERS = slow fast is set with SLOW_LIB_FILES and FAST_LIB_FILES from the PDK's Liberty folder. Timing repair after clock tree synthesis runs from flow/post_cts.tcl, which reads the constraints again with the tree built so that the port budgets count from the propagated clock. The library corners are the nearest that the PDK ships to the receiver's slow and fast corners (1.62 V at 85 °C and 1.98 V at −40 °C), each on the pessimistic side.

The platform's KLayout deck asks for four threads, so run.sh runs a copy of it with one thread.

## Figures

scripts/flow_report.py runs the script with --run and reads its reports. A missing report, a line it cannot read, or a router log and router report that disagree on the count fails the bench.

| figure | source |
|---|---|
| flow.route_violations | last violation count of the detailed router (5_2_route.log), which must equal the entries of 5_route_drc.rpt |
| flow.antenna_violations | net and pin violations of the last antenna check in the router log |
| flow.drc_violations | items of the KLayout report database (6_drc.lyrdb) |
| flow.violations | the sum of the three (row flow_violations) |
| flow.slack_slow_ns, flow.slack_fast_ns | the worse of setup and hold at each corner (rows flow_slack_slow and flow_slack_fast) |

## Results

`signoff sim signoff/pyrtia.toml flow --corner tt -j 2` ran the flow and the report in 5 min 34 s (7 min 41 s of CPU time).

| figure | value |
|---|---|
| violations (routing, antenna, DRC) | 0, 0, 0 |
| setup slack, slow | 0.928 ns |
| hold slack, slow | 0.876 ns |
| setup slack, fast | 5.864 ns |
| hold slack, fast | 0.199 ns |
| slack_slow_ns | 0.876 ns |
| slack_fast_ns | 0.199 ns |

The worst setup path at the slow corner runs from the comparator input q through the vote count and the successive-approximation logic into dac[0], 7.4 ns of logic after the 2 ns input budget. Without the derate the same path has 1.317 ns of slack, so the derate costs 0.39 ns there. The parasitics leave ten drivers unannotated, all of them outputs with no load (unused half-adder outputs and the tree's dummy loads).
