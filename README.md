# pyrtia

pyrtia is a fully differential transimpedance front end on SKY130 for the balanced photodiode pair of a 1.25 Gb/s DPSK optical receiver. Both photodiodes behind the delay interferometer drive one shunt-feedback differential stage, which is followed by a post-amplifier and a CML buffer into a 100 Ω differential line. An offset loop senses the buffer outputs and steers two current sinks at the inputs, so the DC imbalance of the photodiodes and the offset of the chain are removed. In test mode the loop is opened, a 4-bit DAC injects a known current at the inputs, and a clocked comparator reads the output. A self-test sequencer finds the output offset as a DAC code, and a tester can hold any DAC code to read the gain.

The two sink currents are formed from one control current and twice a reference current, N·I_ctl and N·(2·I_ref − I_ctl). The total sink current is therefore constant and the correction is bipolar. Both currents come from PMOS copies of the OTA's own mirror device, so the control gate lives in the OTA's output window near vdd while the sinks are referred to ground. I_ref is taken from a separate diode-connected copy that carries a fixed half of the OTA tail current, so no signal current reaches it.

```
 vdd                                                                  100 Ω
 PD_P ─► inp ─┬──────────┐   ┌──────────┐   ┌──────────┐   outp ──┬──┐ diff
 PD_N ─► inn ─┤tia_input ├──►│ tia_post ├──►│tia_buffer├─► outn ──┼──┘
              │ RF, sinks│   └──────────┘   └──────────┘          │
              └──▲───▲───┘                                        │
     snkp/snkn   │   │ idac ◄── dac[3:0], dac_en                  │
          offset_loop ◄─────────────── senses outp, outn ◄────────┤
   (OTA, MIM, PMOS copies, mirrors; test: control at vref)        │
                               comparator (swap, StrongARM) ◄─────┘
                                   │ q
   clk, rst_n, start, force_en ──► selftest_seq ──► test, swap, dac, dac_en, busy, done, pass, code
```

## Results

Every figure below comes from one sign-off run, `make test` by .ci/run in a clean clone of commit 97edacc with an empty HOME, on 2026-12-21 (`signoff run` on signoff/pyrtia.toml and signoff/tia_input.toml, five corners, 30 fixed-seed mismatch samples where a row asks for them). Both configurations gave SIGNOFF PASS. tia_input is simulated from its drawn layout in every row that holds it, extracted with capacitance only, with its parallel fingers merged and its dummies dropped (see Drawn core), and the other blocks are schematic netlists with estimated wire loads. signoff's own table calls these rows "schematic" because the other blocks are, so `make test` checks each run's netlist for the extracted core (step extracted-runs). Rows from the model take its parameters from block simulations made by the same command at the same corner. doc/datasheet.md gives every row at every corner.

| row | limit | tt | worst (corner) | from | status |
|---|---|---|---|---|---|
| transimpedance | ≥ 60 dBohm | 66.4 | 65 (ff_hot) | extracted core | met |
| bandwidth | ≥ 600 MHz | 1003 | 872 (ss_hot) | extracted core | met |
| noise | ≤ 0.6 uA | 0.248 | 0.295 (ff_hot) | extracted core | met |
| vertical_eye | ≥ 50 % | 97.7 | 94.7 (ss_cold) | extracted core | met |
| offset | ±10 mV (3σ) | -4.94 / 4.39 | -5.3 (ff_hot) | extracted core, schematic mismatch | met |
| dc_shift | ≤ 10 mV | 0.88 | 1.54 (ff_hot) | extracted core | met |
| power | ≤ 27 mW | 16.4 | 16.4 (tt) | extracted core | met |
| function_tt | ≤ 0 | 0 | 0 (tt) | extracted core | met |
| function | ≤ 0 | 0 | 0 (every corner) | extracted core | met |
| stability_input | ≥ 45 deg | 87 | 82 (ss_cold) | extracted core | met |
| stability_offset | ≥ 60 deg | 85.5 | 83.6 (ff_cold) | extracted core | met |
| startup | 90 to 110 % | 100 | 100 (tt) | extracted core | met |
| model_bw | ≤ 10 % | 2.99 | 4.39 (ff_cold) | model against the chain's .ac | met |
| logic_bench | ≤ 0 | 0 | 0 (tt) | sequencer around the model | met |
| logic_reset | ≤ 0 | 0 | 0 (tt) | sequencer in Icarus | met |
| flow_violations | ≤ 0 | 0 | 0 (tt) | routed sequencer | met |
| flow_slack_slow | ≥ 0 ns | 0.876 | 0.876 (tt) | routed sequencer | met |
| flow_slack_fast | ≥ 0 ns | 0.199 | 0.199 (tt) | routed sequencer | met |
| selftest_accuracy | ≤ 1 LSB | 0.388 | 0.481 (ff_hot) | extracted core | met, stretch |
| horizontal_eye | ≥ 0.6 UI | 1 | 0.988 (ss_hot) | extracted core | met, stretch |
| open_loop_offset | ≤ 2.5 uA (σ) | 2.01 | 2.29 (ff_hot) | extracted core, schematic mismatch | met |
| offset_loop_fu | 50 to 500 kHz | 168 | 115 (ss_hot) | extracted core | met |
| selftest_accuracy_low | ≤ 1 LSB | 0.19 | 0.486 (ff_cold) | extracted core | met, stretch |
| comparator_offset | ±6 mV (3σ) | – | 4.69 (ff_hot) | schematic | met |
| tester_gain | ≥ 1 kohm | 2.11 | 1.87 (ff_hot) | extracted core | met |
| comparator_measures | ≤ 0 (30 samples) | – | 0 (ff_hot) | schematic | met |
| acquisition_powerup | ≤ 50 us | 24.5 | 42.5 (ss_cold) | extracted core | met |
| acquisition_test_exit | ≤ 20 us | 4.03 | 5.81 (ss_hot) | extracted core | met |
| power_corners | ≤ 27 mW | 16.4 | 25.6 (ff_hot) | extracted core | met, stretch |
| model_bandwidth | ≥ 600 MHz | 1033 | 894 (ss_hot) | model | met |
| model_noise | ≤ 10 % | 0.891 | 1 (ff_cold) | model against .noise to 20 GHz | met |
| model_record_check | 5.4 to 6.6 | 5.97 | 5.95 (ff_cold) | model | met |
| loop_margin | ≥ 50 mV | 293 | 81.6 (ss_cold) | extracted core | met |
| input_stage_bandwidth | ≥ 600 MHz | 1165 | 1006 (ss_hot) | extracted core alone | met |

The rows open_loop_offset, offset_loop_fu, loop_margin, selftest_accuracy_low, comparator_offset, tester_gain, comparator_measures, acquisition_powerup, acquisition_test_exit, power_corners, model_bandwidth, model_noise and model_record_check are the project's own, and input_stage_bandwidth is the one row of the drawn core alone (signoff/tia_input.toml, the stage with the photodiode model at its inputs and tia_post as its load). Rows marked stretch gate nothing. The offset entries at tt are the two ends of the mean ± 3σ. open_loop_offset is the test-mode budget that keeps the self-test result inside its window, and loop_margin is the smallest drain-source voltage above saturation of the loop, DAC and core devices in the four dcshift cases. comparator_offset is run at ff_hot alone, where the LSB is smallest. The vertical eye is the smallest opening between ones and zeros at the best sampling phase, as a share of 2·X·|Z(10 MHz)| from the same bench. The horizontal eye is the widest range of phases at which every bit lies on its own side of zero. The acquisition rows are the times for the output to settle within 1 mV of its final value from power-up with a discharged integrator and after test mode is left, with 100 and 20 µA on the inputs in the worse order. model_bandwidth is the model's own bandwidth held to the specification's 600 MHz, so that a circuit slip that slows the chain fails a model row, since model_bw compares two figures of the same netlist. model_noise holds the noise of the model's record to the chain's .noise to 20 GHz, and model_record_check the Q of its second record, on which the record sensitivity rests.

The sink and loop noise budget of the architecture (3 pA/√Hz per input at 100 MHz) is met at every corner but ff_hot, where it is 3.31 pA/√Hz. Three recorded attempts (doc/notes/sink-noise-budget.md) met it only with more sink degeneration, which took a control copy of the loop below the 50 mV saturation rule, so it stays in signoff/pending. The whole run took 35 minutes on 8 cores, which is also listed there against the 30 minutes that CI aims at.

## Drawn core

tia_input is drawn by layout/tia_input.tcl, one Magic Tcl script that places the kit's generator devices and wires them. `make layout` writes build/layout/tia_input.gds, and no layout file is committed. The input pair is a common-centroid cross-quad of its four halves with dummy devices at each row end and a substrate guard ring. The tail mirror's diode and tail fingers are interleaved in one row below it, with dummies. RF and the loads are drawn as matched columns with dummy resistors outside, and the two sinks sit side by side over their degeneration resistors. Every port is labelled on metal in the top cell, and so are the internal nets tail, sinkp and sinkn, which the benches read once the extracted devices are renumbered. The layout is clean in the kit's KLayout deck and in Magic's full rules, matches the schematic in netgen, and measures 5156 µm². Its extracted wiring, summed per net from build/signoff/tia_input/netlists/tia_input.spice of the same sign-off run, is 19.0 fF on inp and 18.9 fF on inn against a budget of 30 fF, and 19.3 fF on o1p and 19.2 fF on o1n against 20 fF.

Magic's extraction holds 130 devices, one for every finger and dummy. `make extract` merges the fingers that share all four nets into one device of their summed width, areas and finger count and drops the 22 devices whose terminals are all on vss (scripts/merge_fingers.py), and signoff/pyrtia.toml names the result as the core's extraction, which signoff matches against the schematic before it is simulated. Every wiring capacitor is kept, so the merge changes the run time and not the circuit: at tt the ac bench gives 66.409 dBΩ and 1002.7 MHz on the merged netlist against 66.409 dBΩ and 1003.1 MHz on Magic's. The kit draws threshold mismatch with a sigma proportional to 1/sqrt(l·w·mult) of the whole device, so a merged device has the distribution of its fingers together but takes one draw where they took one each (doc/notes/merged-extraction.md). signoff/tia_input.toml checks and simulates Magic's own netlist.

![Layout of tia_input](doc/layout.png)

doc/layout.png is drawn from build/layout/tia_input.gds by scripts/layout_png.py. The pair halves are contacted on 35% of each source and drain stripe to keep drain-to-source coupling off the stage outputs, which leaves an estimated 4 to 7 Ω of li resistance in each half's source that a capacitance-only extraction does not show.

## Drawn offset loop

offset_loop is drawn by layout/offset_loop.tcl with the primitives of layout/draw.tcl. Its devices stand in rows, each between a channel of metal2 tracks for its sources and drains and one for its gates, and every net that leaves a row runs on its own metal3 column at the left or right edge, where it is labelled. The bias mirror fills three rows around its tail and vref units. The OTA pair and its mirror with the vref diode are each one row of halves in mirrored order with dummies. The two sink replicas and the subtractor share one common-centroid row with dummies, beside the test switches, the inverter and the two sink gate capacitors. The four control and reference copies are split into six parts each over two rows of opposite order with dummies, so all four share one centroid. The mirror strings interleave unit by unit, as do the two replica strings and the two subtractor strings, with dummy resistors at the row ends, and the integrator and vref capacitors sit in the top row. Every transistor row has a tap on each side.

In the sign-off run of signoff/offset_loop.toml on commit c19dccb the layout is clean in the kit's KLayout deck and in Magic's full rules, matches the schematic in netgen and measures 65381 µm². Its extracted wiring, summed per net from build/signoff/offset_loop/netlists/offset_loop.spice of that run, is 71.6 fF on snkp and 73.1 fF on snkn, and 13.0 fF on outp and 13.7 fF on outn. loop_phase_margin, the phase margin of the offset loop around the whole chain with the extracted loop, is 81.8 to 84.6 degrees over the five corners (limit 60). Magic's extraction holds 211 transistors, 95 resistors and 15 capacitors, and the merged netlist 24 transistors, 87 resistors and 15 capacitors, as the schematic does, after 28 shorted dummies are dropped. The benches read the loop's saturation margins through reference devices at its labelled nets (doc/notes/dcshift-loop-margins.md).

## Blocks

Each block is one hand-written SPICE subcircuit under spice/, with the reason for each size beside the device. rx_top (spice/rx_top.sp) connects them and is included by the testbenches. The currents in the table are the sizing targets. The measured total is the power row above.

| block | contents | design current at tt |
|---|---|---|
| tia_input | drawn core: nfet_01v8 pair of 100 µm a side at 0.7 mA in a cross-quad, 430 Ω loads, 1.45 kΩ RF drawn 5.73 µm wide, two degenerated offset sinks | 1.4 + 0.2 mA |
| tia_post | nfet_01v8 pair of 78 µm by 0.5 µm a side, 355 Ω loads of two resistors each, tail from the constant-gm reference | 2.0 mA |
| tia_buffer | CML pair with 50 Ω back-termination per side, tail from the constant-gm reference | 5.2 mA |
| offset_loop | five-transistor OTA, 14 pF MIM integrator, PMOS control and reference copies, sink mirrors, RC filter on the sink gates, test-mode switches | 0.05 mA |
| idac | four binary NMOS current cells from a 1 µA unit, each switched to inp or inn | 15 µA in test mode |
| comparator | input cross-switch, StrongARM, SR latch, clock gated by test | dynamic |
| bias | iref mirrors, constant-gm reference on res_high_po with start-up | 0.3 mA |
| selftest_seq | rtl/selftest_seq.sv, co-simulated in ngspice through d_cosim and Icarus | |

## Ports of rx_top

| port | direction | function |
|---|---|---|
| inp, inn | in | photodiode currents |
| outp, outn | out | CML output into 100 Ω differential |
| iref | in | 50 µA reference current |
| test | in | 1 opens the offset loop and enables the DAC and the comparator clock |
| dac3 to dac0, dac_en | in | DAC code (offset binary) and enable; code c adds (2c − 15) µA to i_d |
| swap | in | exchanges the comparator inputs |
| clk | in | 100 MHz test clock |
| q | out | comparator decision, 1 when v_od > 0 with swap low |
| vdd, vss | supply | 1.62 to 1.98 V |

The sequencer adds clk, rst_n, start, force_en and force_code[3:0] as inputs and test, swap, dac, dac_en, busy, done, pass and code[3:0] as outputs. Its signals cross into rx_top through sky130_fd_sc_hd__buf_2 cells.

## Self-test

On a rising start the sequencer raises test, waits for the sink gates to settle, and runs a 4-bit successive approximation with swap low (c1) and swap high (c2). Each trial decision is the majority of three comparator clocks. The reported code is the mean of c1 and c2, rounded up. Pass requires a code within 3 to 12, neither c1 nor c2 at 0 or 15, and a flip of the decision in each order between min(c1, c2) − 1 and max(c1, c2) + 2. While force_en is high the sequencer holds test, dac_en and the DAC at force_code, so a tester can read the gain from the DC output at codes 4 and 11.

## Model

model/rx_model.sv is a real-number SystemVerilog model of the receiver for records too long for transistors. The input current passes through the input-referred noise, the transimpedance, two real poles, a tanh limiter and the offset loop's integrator, which high-passes the chain in receive mode and is held at zero in test mode. The DAC adds its current per raised bit, and the comparator decides on the falling clock edge with its own offset and noise. The model reads its parameters from a file, which is made at each corner from block simulations on the same netlists as the other benches: the three signal-path blocks with their real neighbours for gain and poles, a loop-gain run for the high-pass corner, the DC transfer at ±400 µA for the limiter, .noise of the whole receiver to 20 GHz for the noise shape, and for test mode the DAC staircase and comparator decks of scripts/test_params.py. Two command benches of scripts/model_bench.py run the model in receive mode, each from its own parameter runs. The bench `model` runs the model's sine sweep without the noise shape against a transistor .ac of the whole chain made in the same command (rows model_bw and model_bandwidth). The bench `model_records` adds the noise deck and fit and runs two PRBS15 records of 32769 bits with seeded noise (rows model_noise and model_record_check). doc/notes/model-receiver.md gives the equations and the source of every parameter.

The sensitivity is the specification's estimate, 6·σ with σ from .noise to 1 GHz. About half of the chain's output noise power lies above 1 GHz, so the model's record needs 1.3 to 1.6 dB more light for Q = 6. The datasheet states both. The model's memoryless limiter keeps the zero crossings, so overload comes from a transistor amplitude sweep of the overload bench (`make overload-sweep`, recorded in doc/overload.md).

## Sequencer logic and flow

The command bench `logic` runs rtl/selftest_seq.sv unchanged around the model in Icarus, with the DAC and comparator parameters simulated at tt in the same command. 400 dies from fixed seeds carry chain offsets over ±18 µA and comparator offsets over ±4 LSB, so codes beyond both ends of the window and both orders apart by up to eight codes are met. For each die the testbench computes every code and pass flag that the die may give from the documented algorithm, following both branches of each decision that noise can tip, and checks the sequencer's result, and then the forced codes 4 and 11 with the output they must give. A reset test drives every input to a known level, asserts rst_n and counts unknown outputs.

flow/run.sh takes selftest_seq through the stock OpenROAD flow in $FLOW_HOME on sky130_fd_sc_hd at 100 MHz, with CORNERS = slow fast and their Liberty, and then times the routed netlist with its parasitics at each corner alone in OpenSTA with a 5% derate. The command bench `flow` prints the routing, antenna and KLayout DRC violations and the worst of setup and hold slack at each corner. The flow's own LVS target fails as installed and is not used, so the sequencer's layout has no LVS.

## Use

The project needs ngspice, Icarus Verilog, Magic, Netgen, KLayout with its Python module (named by PYTHON_EXE), Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts under FLOW_HOME, ImageMagick for the datasheet plots (matplotlib is not installed on the build machine), Python 3 with NumPy and pytest, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff` runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| command | what it runs |
|---|---|
| `make` | the chain bench at tt: bit errors, eye width, self-test code and pass flag |
| `make test` | the layout and its merged extraction, the measurement, model and sequencer tests, then `signoff run` on every configuration in signoff/, the check that every receiver run used the extracted core, then prints signoff/pending |
| `make layout` | build/layout/BLOCK.gds of every drawn block (tia_input, tia_post, tia_buffer, offset_loop) from layout/BLOCK.tcl |
| `make extract` | each drawn block's extraction through `signoff extract`, with its fingers merged and dummies dropped by scripts/merge_fingers.py |
| `make flow` | the sequencer through the OpenROAD flow alone (flow/run.sh) |
| `make overload-sweep` | the overload bench over amplitudes at ss_cold and ff_hot (sweeps/overload.toml), outside CI, recorded in doc/overload.md |
| `make datasheet RUN_COMMIT=... RUN_DATE=...` | the layout pictures (make layout-png), then doc/plots/ and doc/datasheet.md from the last sign-off run under build/signoff, with the runs of each drawn block's own configuration |
| `make offset-split` | the open-loop offset split by block (sweeps/offset_split.toml, tt and ff_hot), outside CI |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges (sweeps/crossings.toml), outside CI, recorded in doc/crossings.md |

A missing PDK_ROOT, kit or tool stops every command with a message that names it.

What is not met is listed in signoff/pending with its reason, and CI prints that list.

## Benches

Each bench is a plain ngspice deck under benches/, except the three command benches model, logic and flow, which are Python scripts that write and run their own decks and testbenches. The table gives the CPU time of each bench in the same sign-off run, taken as the span of each single-threaded run. The benches took 26 minutes on 8 cores and the planted faults 8 more, 35 minutes in all with the tests and the layout, which is longer than the 30 minutes that CI aims at and is listed in signoff/pending. Before the core's fingers were merged, the receiver benches alone took 375 CPU minutes and 51 minutes of wall time, with the chain bench at 81 CPU minutes.

| bench | analysis | runs | CPU minutes | longest run, minutes |
|---|---|---|---|---|
| ac | .ac | 5 | 0.1 | 0.0 |
| noise | .noise and .ac at 10 and 100 MHz | 5 | 0.3 | 0.1 |
| dcshift | .op, four cases | 5 | 0.2 | 0.0 |
| offset | .op, mismatch | 150 | 3.6 | 0.1 |
| power | .tran 200 ns | 5 | 3.4 | 0.9 |
| startup | .tran from vdd = 0 | 5 | 0.2 | 0.1 |
| stab | .ac, two injections a loop | 5 | 0.2 | 0.0 |
| acquisition | two .tran of 125 us from vdd = 0 | 5 | 1.2 | 0.3 |
| eye | .ac, .tran of 127 bits at 20 uA | 5 | 5.1 | 1.3 |
| overload | .ac, .tran of 127 bits at 400 uA | 5 | 7.0 | 1.6 |
| chain | .tran 1.2 us with d_cosim | 5 | 26.6 | 5.6 |
| selftest | .tran 1.69 us with d_cosim | 5 | 48.4 | 10.3 |
| selftest_low | .tran 1.69 us with d_cosim | 5 | 52.4 | 11.4 |
| comparator | .tran search, mismatch | 30 | 13.5 | 0.7 |
| model | block decks, chain .ac, .noise to 20 GHz, three model runs in Icarus | 5 | 14.0 | 3.1 |
| logic | DAC and comparator decks, 400 dies in Icarus, reset test | 1 | 3.4 | 3.4 |
| flow | OpenROAD flow, KLayout DRC, OpenSTA at two corners | 1 | 6.1 | 6.1 |
| input_ac | .ac of the extracted stage alone | 5 | 0.1 | 0.0 |
| all | | 252 | 186 | |

The planted faults reran the model bench at every corner (21.1 CPU minutes), the logic bench (6.5, with its clean reference) and the dcshift bench (0.3).

The transient benches start from the operating point at each input's mean level. The eye and overload benches step at 5 ps at most. The chain bench steps at 20 ps at most, because Icarus runs once in an ngspice process and its one transient holds the data record and the self-test together. The selftest decks hold test mode alone and step at 50 ps at most, which resolves the 100 ps clock edges and the comparator's decisions. The selftest decks integrate with Gear, since trapezoidal steps stall at 1.62 V where force raises test again.
