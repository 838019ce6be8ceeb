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

Every figure below comes from one sign-off run, `make test` in a clean clone of commit c10a55f on 2026-12-20 (`signoff run signoff/pyrtia.toml`, five corners, 30 fixed-seed mismatch samples where a row asks for them). All figures are from schematic netlists with estimated wire loads. The core has no layout yet, so the rows that the specification judges on the extracted core are met here on the schematic only, and the drawn core is listed in signoff/pending. The real-number model is not built, so no figure comes from it yet.

| row | limit | tt | worst (corner) | from | status |
|---|---|---|---|---|---|
| transimpedance | ≥ 60 dBohm | 66.9 | 64.1 (ff_hot) | schematic | met |
| bandwidth | ≥ 600 MHz | 1052 | 917 (ss_hot) | schematic | met |
| noise | ≤ 0.6 uA | 0.26 | 0.315 (ff_hot) | schematic | met |
| vertical_eye | ≥ 50 % | 97.5 | 96.4 (ss_cold) | schematic | met |
| offset | ±10 mV (3σ) | -3.98 / 4.2 | 4.35 (ff_hot) | schematic | met |
| dc_shift | ≤ 10 mV | 0.855 | 1.52 (ff_hot) | schematic | met |
| power | ≤ 27 mW | 21.3 | 21.3 (tt) | schematic | met |
| function_tt | ≤ 0  | 0 | 0 (tt) | schematic | met |
| function | ≤ 0  | 0 | 0 (every corner) | schematic | met |
| stability_input | ≥ 45 deg | 97.7 | 93.7 (ss_cold) | schematic | met |
| stability_offset | ≥ 60 deg | 86.3 | 85 (ff_cold) | schematic | met |
| startup | 90 to 110 % | 100 | 100 (tt) | schematic | met |
| model_bw | ≤ 10 % | | | | not built, pending |
| logic_bench | ≤ 0  | | | | not built, pending |
| logic_reset | ≤ 0  | | | | not built, pending |
| flow_violations | ≤ 0  | | | | not built, pending |
| flow_slack_slow | ≥ 0 ns | | | | not built, pending |
| flow_slack_fast | ≥ 0 ns | | | | not built, pending |
| selftest_accuracy | ≤ 1 LSB | 0.39 | 0.484 (ff_hot) | schematic | met, stretch |
| horizontal_eye | ≥ 0.6 UI | 1 | 0.988 (ss_cold) | schematic | met, stretch |
| open_loop_offset | ≤ 2.5 uA (σ) | 4.87 | 5.78 (ff_hot) | schematic | missed |
| offset_loop_fu | 50 to 500 kHz | 176 | 133 (ss_hot) | schematic | met |
| selftest_accuracy_low | ≤ 1 LSB | 0.186 | 0.49 (ff_cold) | schematic | met, stretch |
| comparator_offset | ±6 mV (3σ) | – | 4.69 (ff_hot) | schematic | met |
| tester_gain | ≥ 1 kohm | 2.22 | 1.68 (ff_hot) | schematic | met |
| comparator_measures | ≤ 0 (30 samples) | – | 0 (ff_hot) | schematic | met |

The rows open_loop_offset, offset_loop_fu, selftest_accuracy_low, comparator_offset, tester_gain and comparator_measures are the project's own, and the rows marked stretch gate nothing. The offset entries at tt are the two ends of the mean ± 3σ. open_loop_offset is the test-mode budget that keeps the self-test result inside its window, and it is missed. comparator_offset is run at ff_hot alone, where the LSB is smallest (3.2 mV at 1.60 kΩ). The vertical eye is the smallest opening between ones and zeros at the best sampling phase, as a share of 2·X·|Z(10 MHz)| from the same bench. The horizontal eye is the widest range of phases at which every bit lies on its own side of zero.

## Blocks

Each block is one hand-written SPICE subcircuit under spice/, with the reason for each size beside the device. rx_top (spice/rx_top.sp) connects them and is included by the testbenches. The currents in the table are the sizing targets. The measured total is the power row above.

| block | contents | design current at tt |
|---|---|---|
| tia_input | nfet_01v8 pair of 100 µm a side at 0.7 mA, 430 Ω loads, 1.45 kΩ RF drawn 5.73 µm wide, two degenerated offset sinks | 1.4 + 0.2 mA |
| tia_post | resistively loaded nfet_01v8 pair, tail from the constant-gm reference | 2.0 mA |
| tia_buffer | CML pair with 50 Ω back-termination per side, tail from the constant-gm reference | 8.0 mA |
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

## Use

The project needs ngspice, Icarus Verilog, Python 3 with NumPy and pytest, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff` runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| command | what it runs |
|---|---|
| `make` | the chain bench at tt: bit errors, eye width, self-test code and pass flag |
| `make test` | the measurement and sequencer tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

A missing PDK_ROOT, kit, ngspice, iverilog or signoff stops either command with a message that names it.

What is not met or not built yet is listed in signoff/pending with its reason, and CI prints that list.

## Benches

Each bench is a plain ngspice deck under benches/. The table gives the CPU time of each bench in the same sign-off run, taken as the span of each single-threaded ngspice run. The whole run took 15 minutes on 8 cores.

| bench | analysis | runs | CPU minutes | longest run, minutes |
|---|---|---|---|---|
| ac | .ac | 5 | 0.2 | 0.0 |
| noise | .noise and .ac | 5 | 0.2 | 0.1 |
| dcshift | .op, four cases | 5 | 0.2 | 0.0 |
| offset | .op, mismatch | 150 | 3.6 | 0.0 |
| power | .tran 200 ns | 1 | 0.3 | 0.3 |
| startup | .tran from vdd = 0 | 5 | 0.2 | 0.0 |
| stab | .ac, two injections a loop | 5 | 0.2 | 0.1 |
| eye | .ac, .tran of 127 bits at 20 uA | 5 | 4.1 | 1.0 |
| overload | .ac, .tran of 127 bits at 400 uA | 5 | 5.9 | 1.3 |
| chain | .tran 1.2 us with d_cosim | 5 | 20.3 | 4.3 |
| selftest | .tran 1.69 us with d_cosim | 5 | 34.4 | 8.2 |
| selftest_low | .tran 1.69 us with d_cosim | 5 | 38.9 | 8.0 |
| comparator | .tran search, mismatch | 30 | 11.6 | 0.5 |
| all | | 231 | 120 | |

The transient benches start from the operating point at each input's mean level. The eye and overload benches step at 5 ps at most. The co-simulated benches step at 20 ps at most, because Icarus runs once in an ngspice process and a deck can therefore hold only the one transient, data and test mode together. The selftest decks integrate with Gear, since trapezoidal steps stall at 1.62 V where force raises test again.
