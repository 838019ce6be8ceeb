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

Every figure below comes from one sign-off run, `make test` in a clean clone of commit e9a2481, started on 2026-12-20 (`signoff run` on signoff/pyrtia.toml and signoff/tia_input.toml, five corners, 30 fixed-seed mismatch samples where a row asks for them). tia_input is simulated from its drawn layout, extracted with capacitance only, in every row that holds it, and the other blocks are schematic netlists with estimated wire loads. signoff's own table calls these rows "schematic" because the other blocks are, so `make test` checks each run's netlist for the extracted core (step extracted-runs). The last figure column gives the same row at the same worst corner with tia_input on its schematic, from `signoff sim signoff/pyrtia.toml --schematic` on the same circuits, commit e9a2481 on 2026-12-21 (benches ac, noise, dcshift, stab, startup, power, acquisition, offset, eye and overload at every corner, and input_ac of signoff/tia_input.toml). The co-simulated benches (chain, selftest, selftest_low) were not run on the schematic core, and the comparator bench holds no part of the core. The real-number model is not built, so no figure comes from it yet.

| row | limit | tt | worst (corner) | from | schematic core at that corner | status |
|---|---|---|---|---|---|---|
| transimpedance | ≥ 60 dBohm | 68.1 | 66.1 (ff_hot) | extracted core | 66.1 | met |
| bandwidth | ≥ 600 MHz | 993 | 863 (ss_hot) | extracted core | 907 | met |
| noise | ≤ 0.6 uA | 0.25 | 0.3 (ff_hot) | extracted core | 0.3 | met |
| vertical_eye | ≥ 50 % | 98.2 | 96.4 (ss_cold) | extracted core | 96.4 | met |
| offset | ±10 mV (3σ) | -4.47 / 4.63 | 4.8 (ff_hot) | extracted core | 6.19 | met |
| dc_shift | ≤ 10 mV | 0.857 | 1.52 (ff_hot) | extracted core | 1.52 | met |
| power | ≤ 27 mW | 21.3 | 21.3 (tt) | extracted core | 21.3 | met |
| function_tt | ≤ 0 | 0 | 0 (tt) | extracted core | not run | met |
| function | ≤ 0 | 0 | 0 (every corner) | extracted core | not run | met |
| stability_input | ≥ 45 deg | 87.1 | 82.2 (ss_cold) | extracted core | 82.1 | met |
| stability_offset | ≥ 60 deg | 85.5 | 83.7 (ff_cold) | extracted core | 83.8 | met |
| startup | 90 to 110 % | 100 | 100 (tt) | extracted core | 100 | met |
| model_bw | ≤ 10 % | | | | | not built, pending |
| logic_bench | ≤ 0 | | | | | not built, pending |
| logic_reset | ≤ 0 | | | | | not built, pending |
| flow_violations | ≤ 0 | | | | | not built, pending |
| flow_slack_slow | ≥ 0 ns | | | | | not built, pending |
| flow_slack_fast | ≥ 0 ns | | | | | not built, pending |
| selftest_accuracy | ≤ 1 LSB | 0.388 | 0.481 (ff_hot) | extracted core | not run | met, stretch |
| horizontal_eye | ≥ 0.6 UI | 1 | 0.988 (ss_cold) | extracted core | 0.988 | met, stretch |
| open_loop_offset | ≤ 2.5 uA (σ) | 2.16 | 2.41 (ff_hot) | extracted core | 2.19 | met |
| offset_loop_fu | 50 to 500 kHz | 202 | 141 (ss_hot) | extracted core | 142 | met |
| selftest_accuracy_low | ≤ 1 LSB | 0.19 | 0.486 (ff_cold) | extracted core | not run | met, stretch |
| comparator_offset | ±6 mV (3σ) | – | 4.69 (ff_hot) | schematic | same bench | met |
| tester_gain | ≥ 1 kohm | 2.56 | 2.12 (ff_hot) | extracted core | not run | met |
| comparator_measures | ≤ 0 (30 samples) | – | 0 (ff_hot) | schematic | same bench | met |
| acquisition_powerup | ≤ 50 us | 23.1 | 38.5 (ss_cold) | extracted core | 38.5 | met |
| acquisition_test_exit | ≤ 20 us | 6.62 | 9.15 (ss_hot) | extracted core | 9.15 | met |
| power_corners | ≤ 27 mW | 21.3 | 33.6 (ff_hot) | extracted core | 33.6 | missed, stretch |
| input_stage_bandwidth | ≥ 600 MHz | 1164 | 1006 (ss_hot) | extracted core alone | 1073 | met |

The rows open_loop_offset, offset_loop_fu, selftest_accuracy_low, comparator_offset, tester_gain, comparator_measures, acquisition_powerup, acquisition_test_exit and power_corners are the project's own, and input_stage_bandwidth is the one row of the drawn core alone (signoff/tia_input.toml, the stage with the photodiode model at its inputs and tia_post as its load). Rows marked stretch gate nothing. The offset entries at tt are the two ends of the mean ± 3σ. open_loop_offset is the test-mode budget that keeps the self-test result inside its window. comparator_offset is run at ff_hot alone, where the LSB is smallest. The vertical eye is the smallest opening between ones and zeros at the best sampling phase, as a share of 2·X·|Z(10 MHz)| from the same bench. The horizontal eye is the widest range of phases at which every bit lies on its own side of zero. The acquisition rows are the times for the output to settle within 1 mV of its final value from power-up with a discharged integrator and after test mode is left, with 100 and 20 µA on the inputs in the worse order. power_corners is missed at ff_hot, where the constant-gm reference raises the post-amplifier and buffer tails, and is listed in signoff/pending.

## Drawn core

tia_input is drawn by layout/tia_input.tcl, one Magic Tcl script that places the kit's generator devices and wires them. `make layout` writes build/layout/tia_input.gds, and no layout file is committed. The input pair is a common-centroid cross-quad of its four halves with dummy devices at each row end and a substrate guard ring. The tail mirror's diode and tail fingers are interleaved in one row below it, with dummies. RF and the loads are drawn as matched columns with dummy resistors outside, and the two sinks sit side by side over their degeneration resistors. Every port is labelled on metal in the top cell, and so are the internal nets tail, sinkp and sinkn, which the benches read once the extracted devices are renumbered. The layout is clean in the kit's KLayout deck and in Magic's full rules, matches the schematic in netgen, and measures 5156 µm². Its extracted wiring, summed per net from build/signoff/tia_input/netlists/tia_input.spice of the same sign-off run, is 19.0 fF on inp and 18.9 fF on inn against a budget of 30 fF, and 19.3 fF on o1p and 19.2 fF on o1n against 20 fF.

![Layout of tia_input](doc/layout.png)

doc/layout.png is drawn from build/layout/tia_input.gds by scripts/layout_png.py. The pair halves are contacted on 35% of each source and drain stripe to keep drain-to-source coupling off the stage outputs, which leaves an estimated 4 to 7 Ω of li resistance in each half's source that a capacitance-only extraction does not show.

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

model/rx_model.sv is a real-number SystemVerilog model of the receiver for records too long for transistors. The input current passes through the input-referred noise, the transimpedance, two real poles, a tanh limiter and the offset loop's integrator, which high-passes the chain in receive mode and is held at zero in test mode. The DAC adds its current per raised bit, and the comparator decides on the falling clock edge with its own offset and noise. The model reads its parameters from a file, and the command bench `model` (scripts/model_bench.py) makes that file at each corner from block simulations on the same netlists as the other benches: the three signal-path blocks with their real neighbours for gain and poles, a loop-gain run for the high-pass corner, the DC transfer at ±400 µA for the limiter, .noise of the whole receiver to 20 GHz for the noise shape, and the DAC staircase and comparator decks of scripts/test_params.py. It then runs the model's sine sweep against a transistor .ac of the whole chain made in the same command (row model_bw), and two PRBS15 records of 32769 bits with seeded noise. doc/notes/model-receiver.md gives the equations and the source of every parameter.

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
| `make layout` | build/layout/tia_input.gds from layout/tia_input.tcl |
| `make extract` | the core's extraction through `signoff extract`, with its fingers merged and dummies dropped by scripts/merge_fingers.py |
| `make flow` | the sequencer through the OpenROAD flow alone (flow/run.sh) |
| `make overload-sweep` | the overload bench over amplitudes at ss_cold and ff_hot (sweeps/overload.toml), outside CI, recorded in doc/overload.md |
| `make datasheet RUN_COMMIT=... RUN_DATE=...` | doc/datasheet.md and doc/plots/ from the last sign-off run under build/signoff |
| `make offset-split` | the open-loop offset split by block (sweeps/offset_split.toml, tt and ff_hot), outside CI |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges (sweeps/crossings.toml), outside CI, recorded in doc/crossings.md |

A missing PDK_ROOT, kit or tool stops every command with a message that names it.

What is not met is listed in signoff/pending with its reason, and CI prints that list.

## Benches

Each bench is a plain ngspice deck under benches/. The table gives the CPU time of each bench in the same sign-off run, taken as the span of each single-threaded ngspice run. The whole run took 51 minutes on 8 cores. The extracted core holds 130 devices (fingers and dummies) where the schematic has 11, so the transient benches take three to four times the CPU time they took on the schematic core in the previous sign-off run (chain 81 against 20 minutes). The same chain deck run alone in plain ngspice took 143 s for its first 200 ns with the extracted core and 74 s with the schematic one. The run is therefore longer than the 30 minutes that CI aims at, and this is listed in signoff/pending.

| bench | analysis | runs | CPU minutes | longest run, minutes |
|---|---|---|---|---|
| ac | .ac | 5 | 0.3 | 0.1 |
| noise | .noise and .ac at 10 and 100 MHz | 5 | 0.7 | 0.2 |
| dcshift | .op, four cases | 5 | 0.6 | 0.1 |
| offset | .op, mismatch | 150 | 10.2 | 0.1 |
| power | .tran 200 ns | 5 | 7.8 | 1.7 |
| startup | .tran from vdd = 0 | 5 | 0.7 | 0.2 |
| stab | .ac, two injections a loop | 5 | 0.9 | 0.2 |
| acquisition | two .tran of 125 us from vdd = 0 | 5 | 2.0 | 0.5 |
| eye | .ac, .tran of 127 bits at 20 uA | 5 | 18.7 | 3.9 |
| overload | .ac, .tran of 127 bits at 400 uA | 5 | 22.9 | 5.1 |
| chain | .tran 1.2 us with d_cosim | 5 | 81.3 | 17.5 |
| selftest | .tran 1.69 us with d_cosim | 5 | 105.4 | 22.1 |
| selftest_low | .tran 1.69 us with d_cosim | 5 | 106.9 | 21.7 |
| comparator | .tran search, mismatch | 30 | 16.8 | 0.8 |
| input_ac | .ac of the extracted stage alone | 5 | 0.1 | 0.0 |
| all | | 245 | 375 | |

The transient benches start from the operating point at each input's mean level. The eye and overload benches step at 5 ps at most. The co-simulated benches step at 20 ps at most, because Icarus runs once in an ngspice process and a deck can therefore hold only the one transient, data and test mode together. The selftest decks integrate with Gear, since trapezoidal steps stall at 1.62 V where force raises test again.
