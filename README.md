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

Every figure below comes from one sign-off run, `make test` by .ci/run in a clean clone of commit b1fa846 with an empty HOME and the system python first on the PATH, on 2026-12-21 (`signoff run` on every configuration in signoff/, five corners, 30 fixed-seed mismatch samples where a row asks for them). tia_input, tia_post, tia_buffer and offset_loop are simulated from their drawn layouts in every receiver run, extracted with capacitance only, with their parallel fingers merged and their dummies dropped (see Layout), and bias, idac and comparator are schematic netlists, with estimated wire loads between blocks. The column "same corner, schematic" gives the row at the worst corner of the drawn blocks with every block on its schematic, from `signoff sim signoff/pyrtia.toml BENCH --corner C --schematic` on commit 772e6f6, one bench at a time, whose rx_top is that of b1fa846. The run of b1fa846 gives every row of the receiver below to the digits of the run of 772e6f6, since the limiting-amplifier version adds blocks beside rx_top and changes none of its own. The comparator benches and the flow hold no drawn block, so their runs are the same netlist in both. Drawing the blocks costs 9% of the bandwidth at ss_hot (903 to 824 MHz) and doubles the time to leave 5 µs of test mode at ss_hot (5.8 to 11.2 µs, within its 20 µs). The extracted loop adds 0.67 pF to vdd on its integrator and about 70 fF on each sink gate, and the slower exit was not traced further. Rows from the model take its parameters from block simulations made by the same command at the same corner. doc/datasheet.md gives every row at every corner.

The four drawn blocks' configurations gave SIGNOFF PASS. signoff/pyrtia.toml gave SIGNOFF OPEN (54 of 55 spec items, 4 of 4 planted faults caught), since open_loop_offset misses its limit at ff_hot and stands in signoff/pending. The limiting-amplifier version's rows are in its own section below.

| row | limit | tt | worst, drawn blocks (corner) | same corner, schematic | status |
|---|---|---|---|---|---|
| transimpedance | ≥ 60 dBohm | 66.4 | 65.0 (ff_hot) | 65.0 | met |
| bandwidth | ≥ 600 MHz | 952 | 824 (ss_hot) | 903 | met |
| noise | ≤ 0.6 uA | 0.251 | 0.296 (ff_hot) | 0.303 | met |
| vertical_eye | ≥ 50 % | 97.8 | 94.8 (ss_cold) | 94.8 | met |
| offset | ±10 mV | -4.72 / 4.12 | -5.22 (ff_hot) | -4.61 | met |
| dc_shift | ≤ 10 mV | 0.906 | 1.55 (ff_hot) | 1.55 | met |
| power | ≤ 27 mW | 16.4 | 16.4 (tt) | 16.4 | met |
| function_tt | ≤ 0 | 0 | 0 (tt) | 0 | met |
| function | ≤ 0 | 0 | 0 (tt) | 0 | met |
| stability_input | ≥ 45 deg | 86.6 | 81.7 (ss_cold) | 82.2 | met |
| stability_offset | ≥ 60 deg | 83.7 | 81.4 (ff_cold) | 83.4 | met |
| startup | 90 to 110 % | 100 | 100 (tt) | 100 | met |
| model_bw | ≤ 10 % | 3.04 | 4.11 (ff_cold) | 4.52 | met |
| logic_bench | ≤ 0 | 0 | 0 (tt) | 0 | met |
| logic_reset | ≤ 0 | 0 | 0 (tt) | 0 | met |
| flow_violations | ≤ 0 | 0 | 0 (tt) | same netlist | met |
| flow_slack_slow | ≥ 0 ns | 0.484 | 0.484 (tt) | same netlist | met |
| flow_slack_fast | ≥ 0 ns | 0.197 | 0.197 (tt) | same netlist | met |
| selftest_accuracy | ≤ 1 LSB | 0.4 | 0.512 (ff_hot) | 0.513 | met, stretch |
| horizontal_eye | ≥ 0.6 UI | 1.00 | 0.988 (ss_cold) | 0.988 | met, stretch |
| open_loop_offset | ≤ 2.5 uA | 2.24 | 2.59 (ff_hot) | 2.08 | missed, in signoff/pending |
| loop_margin | ≥ 50 mV | 295 | 84.1 (ss_cold) | 84.1 | met |
| offset_loop_fu | 50 to 500 kHz | 148 | 103 (ss_hot) | 114 | met |
| comparator_offset | ±6 mV | – | 4.69 (ff_hot) | same netlist | met |
| comparator_sample_margin | ≥ 1 ns | 7.29 | 5.51 (ss_hot) | same netlist | met |
| comparator_timing_measures | ≤ 0 | 0 | 0 (tt) | same netlist | met |
| tester_gain | ≥ 1 kohm | 2.11 | 1.87 (ff_hot) | 1.87 | met |
| comparator_measures | ≤ 0 | – | 0 (ff_hot) | same netlist | met |
| acquisition_powerup | ≤ 50 us | 24.7 | 44.3 (ss_cold) | 42.8 | met |
| acquisition_test_exit | ≤ 20 us | 8.24 | 11.2 (ss_hot) | 5.79 | met |
| power_corners | ≤ 27 mW | 16.4 | 25.6 (ff_hot) | 25.6 | met, stretch |
| model_bandwidth | ≥ 600 MHz | 981 | 846 (ss_hot) | 927 | met |
| model_noise | ≤ 10 % | 0.862 | 0.949 (ff_hot) | 0.978 | met |
| model_record_check | 5.4 to 6.6 | 5.97 | 5.95 (ff_cold) | 5.94 | met |

| row of a drawn block | limit | tt | worst (corner) | configuration |
|---|---|---|---|---|
| input_stage_bandwidth | ≥ 600 MHz | 1150 | 989 (ss_hot) | signoff/tia_input.toml, extracted stage alone |
| post_stage_bandwidth | ≥ 600 MHz | 2220 | 1877 (ss_hot) | signoff/tia_post.toml, extracted stage alone |
| buffer_stage_bandwidth | ≥ 600 MHz | 124395 | 98287 (ff_cold) | signoff/tia_buffer.toml, extracted stage alone |
| loop_phase_margin | ≥ 60 deg | 83.7 | 81.5 (ff_cold) | signoff/offset_loop.toml, extracted loop around the whole chain |

The rows open_loop_offset, offset_loop_fu, loop_margin, comparator_offset, comparator_sample_margin, comparator_timing_measures, tester_gain, comparator_measures, acquisition_powerup, acquisition_test_exit, power_corners, model_bandwidth, model_noise and model_record_check are the project's own, and each drawn block's configuration holds one locked row on that block alone. Rows marked stretch gate nothing. The offset entries at tt are the two ends of the mean ± 3σ. open_loop_offset is the test-mode budget that keeps the self-test result inside its window, and loop_margin is the smallest drain-source voltage above saturation of the loop, DAC and core devices in the four dcshift cases, read through reference devices at the drawn blocks' labelled nets. comparator_offset is run at ff_hot alone, where the LSB is smallest. comparator_sample_margin is the time from the comparator's decision 10 µV above its threshold to the falling edge at which the sequencer takes q. The vertical eye is the smallest opening between ones and zeros at the best sampling phase, as a share of 2·X·|Z(10 MHz)| from the same bench. The horizontal eye is the widest range of phases at which every bit lies on its own side of zero. The acquisition rows are the times for the output to settle within 1 mV of its final value from power-up with a discharged integrator and after 5 µs of test mode, with 100 and 20 µA on the inputs in the worse order. A shorter test mode, such as a self-test's, takes longer to leave. model_bandwidth is the model's own bandwidth held to the specification's 600 MHz, so that a circuit slip that slows the chain fails a model row, since model_bw compares two figures of the same netlist. model_noise holds the noise of the model's record to the chain's .noise to 20 GHz, and model_record_check the Q of its second record, on which the record sensitivity rests. The stretch row selftest_accuracy_low runs outside CI (`make selftest-low`, recorded in doc/selftest-low.md).

open_loop_offset gives a sigma of 2.59 µA over signoff's 30 samples at ff_hot against 2.5 µA, and 2.02 to 2.29 µA at the other corners. With 150 samples at ff_hot the design gives 2.34 µA, and the three pairs of the signal path give 1.90 µA of it, bounded by the bandwidth and the drawn blocks' wiring budgets. Three recorded attempts are in doc/notes/open-loop-offset.md. The sink and loop noise budget of the architecture (3 pA/√Hz per input at 100 MHz) is met at every corner but ff_hot, where it is 3.22 pA/√Hz (doc/notes/sink-noise-budget.md). Both stand in signoff/pending with the other open items.

## Limiting-amplifier version

spice/rx_lim.sp is the version that the specification announces, with a limiting amplifier after the buffer. It holds rx_top unchanged. The buffer's outputs become the internal nets bp and bn, terminated on chip by 100 Ω of the kit's resistors (two of the buffer's 200 Ω units in parallel), so the buffer, the offset loop and the comparator keep the load they were signed off with. limiting_amp amplifies bp and bn to a limited CML swing into the 100 Ω line, and its own offset loop removes its input offset. The limited line carries no DC gain, so a tester reads the gain at the test pads tbp and tbn, which sit on bp and bn behind 1.9 kΩ each.

```
 PD_P ─► inp ─┐                                  tbp ◄─ 1.9 kΩ ─┐   ┌─ 1.9 kΩ ─► tbn
 PD_N ─► inn ─┤                                                 │   │
              │ rx_top (unchanged) ─► bp, bn ─┬─────────────────┴───┴──┐
 iref ────────┤                               │ 100 Ω on chip          │
 test, dac,   │                               └──► limiting_amp ──► outp, outn ──► 100 Ω line
 swap, clk ───┘ ──► q                                  ▲    ▲
                              iref_lim ──► lim_bias ── vbg, vbo
```

Every figure in the table comes from the sign-off run of b1fa846 above. rx_top's four drawn blocks are simulated from their merged extractions in every run of rx_lim, lim_stab and lim_offset run the amplifier and lim_bias alone, and lim_bias and limiting_amp are simulated from their schematics everywhere, since they are not drawn yet (signoff/pending, lim-layout). The rows are the project's own, at every corner unless the table says otherwise. lim_offset is the amplifier's output offset over its 10 MHz gain in the same sample, the 30 samples of the amplifier and lim_bias alone, driven through the buffer's 25 Ω a side. The stability rows break the amplifier's loop at its hold switches, and lim_stability_fast holds the start timer on. lim_eye, lim_small and lim_overload record the line over 127 bits of PRBS7 with the test clock running in receive mode, and lim_function counts the bit errors of the lim_eye record. The acquisition rows are the times for the line to settle within 20 mV of its final value from power-up and after 5 µs of test mode, with 100 and 20 µA on the inputs in the worse order. lim_tester_gain is read at tbp and tbn at forced codes 4 and 11, and model_lim_bw holds the model's bandwidth of the version to its transistors from the same command.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| lim_gain | ≥ 36 dB | 45.0 | 41.2 (ff_hot) | met |
| lim_gain_mismatch | ≥ 36 dB, every one of 30 samples | – | 40.1 (ff_hot) | met |
| lim_bandwidth | ≥ 600 MHz, photodiodes to the line | 921 | 805 (ss_hot) | met |
| lim_amplifier_bandwidth | ≥ 1500 MHz, amplifier alone | 2163 | 1803 (ss_hot) | met |
| lim_eye | ≥ 300 mV at 20 µA | 470 | 413 (ff_hot) | met |
| lim_eye_width | ≥ 0.7 UI at 20 µA | 0.988 | 0.988 (tt) | met |
| lim_rise, lim_fall | ≤ 200 ps, 20–80 % at 20 µA | 35.4, 35.3 | 39.7, 39.7 (ss_hot) | met |
| lim_function | 0 bit errors | 0 | 0 | met |
| lim_small | ≥ 0.6 UI at 3 µA | 0.988 | 0.988 (tt, ss_hot, ff_hot) | met |
| lim_overload | ≥ 0.6 UI at 400 µA | 1.00 | 0.988 (ss_cold) | met |
| lim_offset | ±0.5 mV (3σ of 30 samples), tt and ff_hot | −0.225 / 0.247 | 0.316 (ff_hot) | met |
| lim_stability | ≥ 60 deg | 91.6 | 91.1 (ss_hot) | met |
| lim_stability_fast | ≥ 60 deg, start timer on | 92.3 | 92.0 (ss_hot) | met |
| lim_highpass | 10 to 100 kHz | 39.1 | 32.1 (ss_cold) to 58.1 (ff_cold) | met |
| lim_highpass_mismatch | 10 to 100 kHz, every one of 30 samples at ss_cold and ff_cold | – | 22.0 (ss_cold) to 66.7 (ff_cold) | met |
| lim_acquisition_powerup | ≤ 50 µs | 25.9 | 45.9 (ss_cold) | met |
| lim_acquisition_test_exit | ≤ 20 µs | 5.88 | 7.88 (ss_hot) | met |
| lim_noise | ≤ 0.6 µA, to 1 GHz over the version's own Z(10 MHz) | 0.255 | 0.303 (ff_hot) | met |
| lim_tester_gain | ≥ 1 kΩ at the test pads | 2.09 | 1.74 (ff_hot) | met |
| lim_power | ≤ 50 mW, tt only | 48.6 | 48.6 (tt) | met |
| lim_startup | 90 to 110 % of lim_bias's current 5 µs after the ramp | 100 | 100 | met |
| model_lim_bw | ≤ 10 % | 1.40 | 2.48 (ff_cold) | met |
| model_lim_noise | ≤ 10 % | 0.742 | 1.34 (ss_cold) | met |

The model's record of the limiting-amplifier version needs −22.9 dBm at tt and −22.0 dBm at ff_hot for Q = 6 (1.89 and 2.35 µA), 0.4 dB less light than the linear version's record at every corner (−22.5 and −21.6 dBm), because the amplifier's pole pair at 1.8 to 2.7 GHz removes part of the noise that the linear line carries to 20 GHz. It still needs 0.9 to 1.2 dB more light than the specification's estimate of the linear version, with the noise to 1 GHz. The lim_overload row gives an overload of at least 400 µA (+0.3 dBm) at every corner, so the version's dynamic range is at least 22.3 dB (ff_hot). doc/datasheet.md gives every row at every corner, both sensitivities and the eyes at the line.

### Limiting amplifier

The amplifier is a cascade of resistively loaded nfet_01v8 CML stages. The first stage is a pair of 80 µm by 0.3 µm devices (24 µm² each, 3.2 mV of input offset at 3σ) at 1.1 mA into 440 Ω, left undegenerated so that its gain of 3.4 keeps the later stages' noise off the input. Five gain stages of 28 µm by 0.15 µm pairs at 0.89 mA into 470 Ω follow. The second stage has split tails with 164 Ω and 0.8 pF between its sources, a zero that lifts its gain above 1 GHz and keeps the amplifier past 1.5 GHz at ss_hot without an inductor. Every one of these tails is a whole number of units of the constant-gm reference device of lim_bias (14.4 µm by 1.2 µm), so each copies the reference at its own length and current density and gm·R holds over the corners. The pre-driver (2.5 mA into 170 Ω) and the output stage (9.5 mA with four 200 Ω back-termination units a side) take their tails from iref_lim, which holds over the corners, so the limited swing into the line stays above 400 mV peak-to-peak where the back-termination resistors are lowest.

The amplifier's own offset loop senses the pre-driver outputs pdp and pdn, whose larger swing gives it more range and loop gain than the line. A low-pass of 27 units of 130 kΩ of res_high_po a side and 16 pF of MIM across the two nodes drives a small nfet pair whose drains inject at the first stage's outputs s1p and s1n, so the residual offset is referred to the amplifier's input. In test mode the loop is held: its input switches open, so the low-pass keeps its charge, and a switch in the pair's tail opens the injection, so a forced DAC code does not wind it up. The rx_top offset loop and this one are in cascade, not nested.

A limited output stops the loop's gain, so after power-up the low-pass could only slew at its RC rate while the front loop still holds bp and bn at a limit. A start timer therefore bypasses 26 of the 27 resistor units for about 70 µs after power-up and after test mode, so the loop follows the front loop's acquisition. The timer is 6.3 pF to vdd, discharged by a long series copy of the iref_lim diode and reset by test.

lim_bias holds a constant-gm reference on res_high_po with a start-up circuit, whose reference device's gate (vbg) feeds the gain-stage tails, and a diode on iref_lim (vbo) for the pre-driver and output tails. The reference's own mismatch moves every gain stage together, and the gain goes with about the cube of the tail current, so its devices are long (l = 1.2 µm), its ratio is 1:16 and its PMOS mirror is 80 µm by 2 µm a side. A tail then holds to 2.5 % (one sigma) where the first sizes gave 11.5 % and let some dies' high-pass corners leave the 10 to 100 kHz window (doc/notes/lim-gain-mismatch.md). The rows lim_gain_mismatch and lim_highpass_mismatch hold every one of 30 samples at the corners of the lowest gain and of both ends of the corner.

### Ports of rx_lim

| port | direction | function |
|---|---|---|
| inp, inn | in | photodiode currents |
| outp, outn | out | limited CML output into 100 Ω differential |
| tbp, tbn | out | test pads on bp and bn behind 1.9 kΩ each, read with no load |
| iref | in | 50 µA reference current of rx_top |
| iref_lim | in | 50 µA reference current of the limiting amplifier's pre-driver and output stage |
| test, dac3 to dac0, dac_en, swap, clk, q | | as for rx_top; test also holds the amplifier's offset loop |
| vdd, vss | supply | 1.62 to 1.98 V |

## Layout

tia_input, tia_post, tia_buffer and offset_loop are drawn, each by one Magic Tcl script under layout/ that places the kit's generator devices and wires them by hand. The scripts share the drawing primitives of layout/draw.tcl (rectangles, vias, pins, taps, rings and a placed generator device), and each block's placement and wiring stays in its own script. `make layout` writes build/layout/BLOCK.gds, and no layout file is committed. Every port is labelled on metal in the top cell, and so are the internal nets that the benches read once the extracted devices are renumbered (tail, sinkp and sinkn in tia_input, and the loop's nodes from tail and mir to qn0 and qp0 in offset_loop).

| block | arrangement | area (µm²) | extracted wiring on its outputs, against its budget | its own row, worst corner |
|---|---|---|---|---|
| tia_input | cross-quad input pair with dummies in a guard ring, tail and diode fingers interleaved in one row, RF and load columns with dummy resistors, the two sinks side by side over four degeneration resistors a side | 7174 | inp 20.3 and inn 20.1 of 30 fF, o1p 19.3 and o1n 19.2 of 20 fF | input_stage_bandwidth 989 MHz (ss_hot) |
| tia_post | pair as one ABBA row of halves with dummies over its tail row, loads in one row above their pair parts with dummy resistors, guard ring | 1783 | o2p 13.1 and o2n 14.8 of 15 fF | post_stage_bandwidth 1877 MHz (ss_hot) |
| tia_buffer | pair as one ABBA row with dummies over two tail parts, the eight back-termination resistors in two matched columns with dummies, straps for the ff_hot tail in one side, guard ring | 5095 | outp 39.6 and outn 36.4 of 40 fF | buffer_stage_bandwidth 98287 MHz (ff_cold) |
| offset_loop | rows of devices between track channels, OTA pair and mirror in mirrored halves with dummies, replicas and subtractor in one common-centroid row, copies over two rows with one centroid, interleaved resistor strings, MIM capacitors in the top row | 65381 | snkp 71.6, snkn 73.1, outp 13.0 and outn 13.7 fF (no budget) | loop_phase_margin 81.5 deg (ff_cold) |

Each block has a configuration of kind analog (signoff/BLOCK.toml) with its locked row. In the sign-off run of b1fa846 every one of them is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in netgen and is extracted with capacitance only. The wiring figures are summed per net from build/signoff/BLOCK/netlists/BLOCK.spice of that run, coupling capacitance included.

tia_input's input pair is a common-centroid cross-quad of its four halves with dummy devices at each row end and a substrate guard ring. The tail mirror's diode and tail fingers are interleaved in one row below it, with dummies. RF and the loads are drawn as matched columns with dummy resistors outside. The two sinks sit side by side over their degeneration resistors, four in parallel a side with a dummy at each end. The pair halves are contacted on 35% of each source and drain stripe to keep drain-to-source coupling off the stage outputs, which leaves an estimated 4 to 7 Ω of li resistance in each half's source that a capacitance-only extraction does not show.

tia_post's pair is one ABBA row of halves with dummies over its tail row, and its four load resistors stand in one row above their pair parts with dummy resistors outside. tia_buffer's pair is one ABBA row with dummies over two tail parts, and its eight back-termination resistors stand in two matched columns. Every strap of the two constant-gm stages is sized for the ff_hot tail with the whole of it in one side (8.1 mA in the buffer, 3.2 mA in the post-amplifier), at 1 mA per µm of metal1, and their stripes and cuts are worked out in doc/notes/pair-stripe-current.md. The end contact of each buffer stripe is over the kit's figure per cut, which is listed in signoff/pending.

offset_loop's devices stand in rows, each between a channel of metal2 tracks for its sources and drains and one for its gates. The script lists the order of each channel's tracks by hand, each terminal drops straight onto its net's track, and every net that leaves a row runs on its own metal3 column at the left or right edge, where it is labelled. The OTA pair and its mirror with the vref diode are each one row of halves in mirrored order with dummies. The two sink replicas and the subtractor share one common-centroid row with dummies, and the four control and reference copies are split into six parts each over two rows of opposite order, so all four share one centroid. The resistor strings interleave unit by unit with dummy resistors at the row ends, and the integrator and vref capacitors sit in the top row. Magic's extraction places a metal4-to-metal3 wiring capacitance under each MIM top plate beside the MIM device itself (about 0.084 fF/µm², 674 fF on int against 14.1 pF of MIM), which lowers the loop's unity-gain frequency by a few percent and is kept.

Magic's extraction holds a device for every finger and dummy. `make extract` merges the fingers that share all four nets into one device of their summed width, areas and finger count and drops the devices whose terminals are all on one net (scripts/merge_fingers.py), and signoff/pyrtia.toml names each result as the block's extraction, which signoff matches against the schematic before it is simulated. Every wiring capacitor is kept, so the merge changes the run time and not the circuit. The kit draws threshold mismatch with a sigma proportional to 1/sqrt(l·w·mult) of the whole device, so a merged device has the distribution of its fingers together but takes one draw where they took one each (doc/notes/merged-extraction.md). Each block's own configuration checks and simulates Magic's own netlist.

| block | devices in Magic's netlist | after the merge |
|---|---|---|
| tia_input | 136 | 18 |
| tia_post | 93 | 7 |
| tia_buffer | 170 | 11 |
| offset_loop | 321 | 126 |

The receiver benches simulate the four drawn blocks from their merged extractions, and bias, idac and comparator from their schematics. Wires between blocks keep their estimates in rx_top. signoff labels a run "schematic" while any block in it is, so every receiver row reads "met on the schematic", and `make test` checks each run's own netlist for the four extractions (step extracted-runs).

buffer_stage_bandwidth takes the gain from o2 to the line, which holds only the buffer's output pole behind 25 Ω a side. Its figure therefore lies far above the chain's band and moves widely between corners, and the deck sweeps to 1 THz to find it (doc/notes/buffer-bandwidth-sweep.md). The buffer's input capacitance loads o2 and so appears in post_stage_bandwidth.

![Layout of tia_input](doc/layout.png)

![Layout of tia_post](doc/layout_tia_post.png)

![Layout of tia_buffer](doc/layout_tia_buffer.png)

![Layout of offset_loop](doc/layout_offset_loop.png)

The pictures are drawn from build/layout/BLOCK.gds by scripts/layout_png.py (`make layout-png`), from the layouts of commit b1fa846.

## Blocks

Each block is one hand-written SPICE subcircuit under spice/, with the reason for each size beside the device. rx_top (spice/rx_top.sp) connects them and is included by the testbenches, and rx_lim (spice/rx_lim.sp) holds rx_top with limiting_amp and lim_bias. The currents in the table are the sizing targets. The measured total is the power row above.

| block | contents | design current at tt |
|---|---|---|
| tia_input | nfet_01v8 pair of 100 µm a side at 0.7 mA in a cross-quad, 430 Ω loads, 1.45 kΩ RF drawn 5.73 µm wide, two offset sinks of 20 µm by 1 µm, each on four 1.41 µm degeneration resistors in parallel | 1.4 + 0.2 mA |
| tia_post | nfet_01v8 pair of 78 µm by 0.5 µm a side, 355 Ω loads of two resistors each, tail from the constant-gm reference | 2.0 mA |
| tia_buffer | CML pair with 50 Ω back-termination per side, tail from the constant-gm reference | 5.2 mA |
| offset_loop | five-transistor OTA, 14 pF MIM integrator, PMOS control and reference copies, sink mirrors, RC filter on the sink gates, test-mode switches | 0.05 mA |
| idac | four binary NMOS current cells from a 1 µA unit, each switched to inp or inn | 15 µA in test mode |
| comparator | input cross-switch, StrongARM, SR latch, clock gated by test | dynamic |
| bias | iref mirrors, constant-gm reference on res_high_po with start-up | 0.3 mA |
| limiting_amp | first stage of 80 µm by 0.3 µm pairs, five CML gain stages with one capacitively degenerated, pre-driver, CML output stage with 50 Ω back-termination per side, its own offset loop with hold and start timer | 1.1 + 5 × 0.89 + 2.5 + 9.5 mA |
| lim_bias | constant-gm reference of 1:16 long devices with start-up, iref_lim diode | 0.1 mA |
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

On a rising start the sequencer raises test, waits for the sink gates to settle, and runs a 4-bit successive approximation with swap low (c1) and swap high (c2). Each trial decision is the majority of three comparator clocks. The comparator decides at the falling clock edge, and the sequencer takes q at the next falling edge, a whole period later, because a decision within microvolts of the threshold takes over 4 ns at the slow corners (doc/notes/comparator-sampling-edge.md). The reported code is the mean of c1 and c2, rounded up. Pass requires a code within 3 to 12, neither c1 nor c2 at 0 or 15, and a flip of the decision in each order between min(c1, c2) − 1 and max(c1, c2) + 2. While force_en is high the sequencer holds test, dac_en and the DAC at force_code, so a tester can read the gain from the DC output at codes 4 and 11.

## Model

model/rx_model.sv is a real-number SystemVerilog model of the receiver for records too long for transistors. The input current passes through the input-referred noise, the transimpedance, two real poles, a tanh limiter and the offset loop's integrator, which high-passes the chain in receive mode and is held at zero in test mode. The DAC adds its current per raised bit, and the comparator decides on the falling clock edge with its own offset and noise. The model reads its parameters from a file, which is made at each corner from block simulations on the same netlists as the other benches: the three signal-path blocks with their real neighbours for gain and poles, a loop-gain run for the high-pass corner, the DC transfer at ±400 µA for the limiter, .noise of the whole receiver to 20 GHz for the noise shape, and for test mode the DAC staircase and comparator decks of scripts/test_params.py. Two command benches of scripts/model_bench.py run the model in receive mode, each from its own parameter runs. The bench `model` runs the model's sine sweep without the noise shape against a transistor .ac of the whole chain made in the same command (rows model_bw and model_bandwidth). The bench `model_records` adds the noise deck and fit and runs two PRBS15 records of 32769 bits with seeded noise (rows model_noise and model_record_check). doc/notes/model-receiver.md gives the equations and the source of every parameter.

The sensitivity is the specification's estimate, 6·σ with σ from .noise to 1 GHz. About half of the chain's output noise power lies above 1 GHz, so the model's record needs 1.3 to 1.6 dB more light for Q = 6. The datasheet states both. The model's memoryless limiter keeps the zero crossings, so overload comes from a transistor amplitude sweep of the overload bench (`make overload-sweep`, recorded in doc/overload.md). It is given as at least 400 µA (+0.3 dBm), the amplitude of the horizontal_eye row, because the sweep's larger amplitudes drive the inputs above the supply, beyond the rating of the 1.8 V devices on them and the compliance of a photodiode biased from vdd.

The model also holds the limiting amplifier of the limiting-amplifier version behind the buffer, with its gain, a pole pair, its limit, the high-pass and residual offset of its own loop, and its own input noise. Both command benches simulate its parameters from rx_lim at the same corner: the amplifier behind a copy of the buffer in the block deck, a DC deck of rx_lim in receive and test mode, and in model_records the .noise of rx_lim to 20 GHz. The bench `model` reads the same sine sweep at the amplifier's line and compares its bandwidth from the photodiodes to the line with a transistor .ac of rx_lim (row model_lim_bw). model_records reads its first PRBS15 record before the amplifier's limit as well, which gives the limiting-amplifier version's record sensitivity (lim_record_sensitivity_dbm) beside the linear version's. The amplifier band-limits the noise that the linear line carries to 20 GHz, so the limiting-amplifier version needs 0.38 to 0.42 dB less light than the linear version for Q = 6 (doc/notes/model-receiver.md gives both at every corner).

## Sequencer logic and flow

The command bench `logic` runs rtl/selftest_seq.sv unchanged around the model in Icarus, with the DAC and comparator parameters simulated at tt in the same command. 400 dies from fixed seeds carry chain offsets over ±18 µA and comparator offsets over ±4 LSB, so codes beyond both ends of the window and both orders apart by up to eight codes are met. For each die the testbench computes every code and pass flag that the die may give from the documented algorithm, following both branches of each decision that noise can tip, and checks the sequencer's result, and then the forced codes 4 and 11 with the output they must give. A reset test drives every input to a known level, asserts rst_n and counts unknown outputs.

flow/run.sh takes selftest_seq through the stock OpenROAD flow in $FLOW_HOME on sky130_fd_sc_hd at 100 MHz, with CORNERS = slow fast and their Liberty, and then times the routed netlist with its parasitics at each corner alone in OpenSTA with a 5% derate. The command bench `flow` prints the routing, antenna and KLayout DRC violations and the worst of setup and hold slack at each corner. The flow's own LVS target fails as installed and is not used, so the sequencer's layout has no LVS.

## Use

The project needs ngspice, Icarus Verilog, Magic, Netgen, KLayout with its Python module (named by PYTHON_EXE), Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts under FLOW_HOME, ImageMagick for the datasheet plots (matplotlib is not installed on the build machine), Python 3 with NumPy and pytest, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff` runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| command | what it runs |
|---|---|
| `make` | the chain bench at tt: bit errors, eye width, self-test code and pass flag |
| `make test` | the layouts and their merged extractions, the measurement, model and sequencer tests, then `signoff run` on every configuration in signoff/, the check that every receiver run used the four extractions, then prints signoff/pending |
| `make layout` | build/layout/BLOCK.gds of every drawn block (tia_input, tia_post, tia_buffer, offset_loop) from layout/BLOCK.tcl |
| `make extract` | each drawn block's extraction through `signoff extract`, with its fingers merged and dummies dropped by scripts/merge_fingers.py |
| `make layout-png` | doc/layout.png and doc/layout_BLOCK.png from the drawn layouts (scripts/layout_png.py) |
| `make flow` | the sequencer through the OpenROAD flow alone (flow/run.sh) |
| `make overload-sweep` | the overload bench over amplitudes at ss_cold and ff_hot (sweeps/overload.toml), outside CI, recorded in doc/overload.md |
| `make datasheet RUN_COMMIT=... RUN_DATE=...` | the layout pictures (make layout-png), then doc/plots/ and doc/datasheet.md from the last sign-off run under build/signoff, with the runs of each drawn block's own configuration |
| `make offset-split` | the open-loop offset split by block (sweeps/offset_split.toml, tt and ff_hot), outside CI |
| `make selftest-low` | the selftest bench with the chain offset of the other sign at the five corners (sweeps/selftest_low.toml), outside CI, recorded in doc/selftest-low.md |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges (sweeps/crossings.toml), outside CI, recorded in doc/crossings.md |

A missing PDK_ROOT, kit or tool stops every command with a message that names it.

CI runs `bash .ci/run`, which installs make, patch and ImageMagick where they are missing, makes a virtual environment under build/venv with pytest and NumPy (a stock Debian python refuses pip outside one), and then calls `make test` inside it. It passes with an empty HOME and with the system python first on the PATH.

What is not met is listed in signoff/pending with its reason, and CI prints that list.

## Benches

Each bench is a plain ngspice deck under benches/, except the command benches model, model_records, logic and flow, which are Python scripts that write and run their own decks and testbenches. The table gives the CPU minutes of each bench in the sign-off run of b1fa846, from scripts/bench_times.py, which takes each single-threaded run's span from its first to its last file. The whole `.ci/run` took 17.7 minutes on 8 cores: 86.6 CPU minutes of benches over all five configurations (85.9 in signoff/pyrtia.toml, of which 16.3 in the lim_ benches of the limiting-amplifier version), and 4.9 CPU minutes of planted faults. The receiver's own transient benches took less CPU time than in the sign-off run of 772e6f6 on the same circuits (chain 11.7 against 19.3 minutes, selftest 13.1 against 23.6), and the difference was not traced.

| bench | analysis | runs | CPU minutes | longest run, minutes |
|---|---|---|---|---|
| ac | .ac | 5 | 0.1 | 0.0 |
| noise | .noise and .ac at 10 and 100 MHz | 5 | 0.4 | 0.1 |
| dcshift | .op, four cases | 5 | 0.3 | 0.1 |
| offset | .op, mismatch | 150 | 3.7 | 0.0 |
| power | .tran 200 ns | 5 | 1.8 | 0.4 |
| startup | .tran from vdd = 0 | 5 | 0.2 | 0.1 |
| stab | .ac, two injections a loop | 5 | 0.3 | 0.1 |
| acquisition | two .tran of 125 us from vdd = 0 | 5 | 0.4 | 0.1 |
| eye | .ac, .tran of 127 bits at 20 uA, 10 ps step | 5 | 2.9 | 0.6 |
| overload | .ac, .tran of 127 bits at 400 uA, 5 ps step | 5 | 5.1 | 1.1 |
| chain | .tran 1.2 us with d_cosim, 50 ps step | 5 | 11.7 | 2.5 |
| selftest | .tran 1.69 us with d_cosim, 100 ps step | 5 | 13.1 | 2.7 |
| comparator | .tran search, mismatch | 30 | 7.9 | 0.4 |
| comparator_timing | .tran search, then one decision 10 uV above the threshold | 5 | 0.8 | 0.2 |
| model | block decks of both versions, .ac of rx_top and rx_lim, model sine sweep in Icarus | 5 | 2.2 | 0.5 |
| model_records | block decks, .noise of both versions to 20 GHz, three PRBS records in Icarus | 5 | 11.5 | 2.4 |
| logic | DAC and comparator decks, 400 dies in Icarus, reset test | 1 | 2.7 | 2.7 |
| flow | OpenROAD flow, KLayout DRC, OpenSTA at two corners | 1 | 4.5 | 4.5 |
| lim_ac | .ac of rx_lim, and 30 mismatch samples at ff_hot | 35 | 1.4 | 0.1 |
| lim_power | .tran 200 ns of rx_lim at tt | 1 | 0.5 | 0.5 |
| lim_startup | .tran from vdd = 0 | 5 | 0.3 | 0.1 |
| lim_noise | .noise and .ac at 10 MHz of rx_lim | 5 | 0.2 | 0.1 |
| lim_tester | .op at forced codes 4 and 11 | 5 | 0.2 | 0.0 |
| lim_stab | .ac, two injections, slow and fast loop, and 30 mismatch samples at ss_cold and ff_cold | 65 | 0.8 | 0.0 |
| lim_offset | .op and .ac of the amplifier, mismatch at tt and ff_hot | 60 | 0.5 | 0.0 |
| lim_acquisition | two .tran of rx_lim from vdd = 0 and through test mode | 5 | 1.7 | 0.4 |
| lim_eye | .tran of 127 bits at 20 uA, 10 ps step, clock running | 5 | 4.0 | 0.8 |
| lim_small | .tran of 127 bits at 3 uA, 20 ps step, clock running | 5 | 2.2 | 0.4 |
| lim_overload | .tran of 127 bits at 400 uA, 10 ps step, clock running | 5 | 4.5 | 1.0 |
| input_ac, post_ac, buffer_ac, loop_stab | .ac of each drawn block in its own configuration | 20 | 0.7 | 0.1 |
| all | | 468 | 86.6 | |

The planted faults reran the logic bench (2.9 CPU minutes), the short model bench at every corner (1.8), the dcshift bench (0.1) and the stability bench of the limiting amplifier (0.1), and the two layout faults were caught by LVS in seconds. The sign-off run of 9ba58f1, the first with every block drawn, took 146.9 CPU minutes of benches, since the offset loop's extraction slows every transient by about half. The chain deck then stepped at 20 ps, the selftest deck at 50 ps and the eye record at 5 ps, and the comparator's decision time ran in the comparator bench's 30 mismatch samples (doc/notes/ci-time.md gives both runs of each changed deck).

The limiting-amplifier version's eye benches (lim_eye at 20 µA, lim_small at 3 µA, lim_overload at 400 µA) record the line of rx_lim over the same PRBS7 pattern, with iref and iref_lim at 50 µA each, the test pads at 0.5 pF each and the 100 Ω line, in receive mode with the 100 MHz test clock running from 50 Ω. scripts/eye.py gives the vertical eye of the limited line in mV (--absolute), and for lim_eye the slowest 20–80 % rise and fall between the mean levels of ones and zeros at the middle of the eye (--edges). lim_function counts the bit errors of the lim_eye record. The 20 and 400 µA records step at 10 ps at most and the 3 µA record at 20 ps. At ss_cold the edges of the 20 µA record lay within 2 % of a 5 ps run at 10 ps and 8 % above it at 20 ps (with the amplifier of commit 117da14), the 400 µA width moved by one 10 ps step of the phase grid at 20 ps at ss_cold and ff_hot, and the 3 µA width did not move there. Their CPU minutes in the sign-off run are in the table above.

The transient benches start from the operating point at each input's mean level. The eye record steps at 10 ps at most and the overload record at 5 ps, whose eye width moved by one 10 ps step of the phase grid at 10 ps. The chain bench steps at 50 ps at most, because Icarus runs once in an ngspice process and its one transient holds the data record and the self-test together. The selftest deck holds test mode alone and steps at 100 ps at most, which resolves the 100 ps clock edges and the comparator's decisions. The selftest decks integrate with Gear, since trapezoidal steps stall at 1.62 V where force raises test again.
