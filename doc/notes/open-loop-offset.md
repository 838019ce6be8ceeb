# Open-loop offset above its budget

## What failed

The offset bench draws 30 mismatch samples at each corner and prints the open-loop offset in test mode (open_ua), referred to the input through the DAC step between codes 7 and 8. Its sigma is 4.9 uA at tt, 4.3 uA at ss_cold, 4.6 uA at ss_hot, 4.7 uA at ff_cold and 5.8 uA at ff_hot, against a budget of 2.5 uA. The loop-active offset row is met at every corner, so receive mode is not affected. The self-test is, because with a 3-sigma open-loop offset near 15 uA some dies land outside codes 3 to 12, the window its pass flag accepts.

## Cause

The split by block (see the note on the open-loop offset split) gives tia_post 4.3 uA at tt and 5.1 uA at ff_hot, nearly all from its 26 um by 0.15 um pair, whose 4.6 mV of offset the first stage divides by Z1 of only 0.92 to 1.07 kohm. tia_input gives 1.4 to 1.5 uA (pair and sinks about 1.1 uA each), the offset loop 1.0 uA and tia_buffer 0.6 to 0.9 uA.

## Fix

Attempt 1 resized tia_post alone, because it led and because its gate load on the first-stage output sits inside the first stage's feedback loop. A scratch sweep at ss_hot of the pair at 52 by 0.3, 78 by 0.5, 104 by 0.3, 104 by 0.5 and 104 by 0.8 um found 78 by 0.5 um the widest bandwidth (915 MHz against 898 MHz before), with 10 times the area and a quarter of the offset. The loads became two 710 ohm resistors a side (l = 11.3 um each) to halve their mismatch, which costs 9 MHz. The tail current and the load resistance are unchanged.

| corner | open_loop_offset sigma (uA) | bandwidth (MHz) | transimpedance (dBohm) |
|---|---|---|---|
| tt | 2.02 | 1039 | 68.1 |
| ss_cold | 1.84 | 1033 | 68.7 |
| ss_hot | 1.95 | 906 | 68.5 |
| ff_cold | 2.08 | 1285 | 69.0 |
| ff_hot | 2.32 | 1067 | 66.1 |

The figures of attempt 1 come from single-bench runs at each corner with tia_input on its schematic, before the core's layout was simulated in the receiver. The row is met at every corner there. With the drawn-core estimate (30 fF more on each input and 20 fF more on each stage output, a scratch copy of rx_top) the bandwidth at ss_hot is 843 MHz, against 839 MHz for the first circuit. A second seed at ff_hot gave a sigma of 1.66 uA. The other rows stay met at every corner on the schematic, and their figures are in the table below. The eye bench at ss_cold gives 96.3%, and the input stage's own bandwidth with the new post-amplifier as its load is 1072 MHz at ss_hot.

| corner | offset 3 sigma (mV) | noise (uA) | dc_shift (mV) | stability_input (deg) | stability_offset (deg) | offset_loop_fu (kHz) |
|---|---|---|---|---|---|---|
| tt | 5.84 | 0.251 | 0.86 | 87.1 | 85.8 | 203 |
| ss_cold | 5.46 | 0.208 | 0.91 | 82.1 | 85.3 | 201 |
| ss_hot | 5.99 | 0.251 | 0.97 | 85.6 | 86.3 | 141 |
| ff_cold | 5.67 | 0.244 | 0.75 | 85.8 | 84.1 | 360 |
| ff_hot | 6.19 | 0.301 | 1.53 | 93.1 | 86.7 | 179 |

Power at tt is 21.3 mW. The selftest bench at ff_hot reads a tester gain of 2.12 kohm (1.68 kohm before) and a code error of 0.48 LSB, and the chain bench at tt has no bit error and passes its self-test with code 7. The loop-active offset row moved from 4.2 to 5.8 mV at tt although the OTA did not change. The kit draws mismatch in netlist order, so the two devices added to tia_post changed the draws of every later block, and sample by sample the loop-active offsets differ. A second seed at ff_hot gave a sigma of 1.52 mV against 2.01 mV with the first.

tia_input now leads the split with its pair and sinks, and the margin at ff_hot is 7%.

## Attempt 2, with the drawn core

The first sign-off run with tia_input extracted from its layout (clean clone of commit 7d06fe1) missed the row at ff_hot by 0.6%. The extracted core draws mismatch finger by finger, so every sample is a new draw, and the schematic's 7% margin did not hold.

| corner | attempt 1, extracted core (uA) | attempt 2, extracted core (uA) |
|---|---|---|
| tt | 2.26 | 2.16 |
| ss_cold | 2.09 | 2.00 |
| ss_hot | 2.18 | 2.10 |
| ff_cold | 2.35 | 2.25 |
| ff_hot | 2.52 | 2.41 |

Attempt 2 stays out of the core, whose layout is drawn. The offset loop gave about 1.0 uA in the split, mostly from the two sink replicas and the subtractor pair, 8 um² each, whose mismatch reaches the sinks ten times over. Each is now 8 um by 4 um (32 um²), at the same W/L, so the bias and the headroom do not move. Their added gate capacitance sits on nodes with about 30 kohm of impedance, which puts the new pole near 10 MHz, far above the loop's unity-gain frequency. The stab bench gives 141 kHz and 86.1 degrees at ss_hot and 359 kHz and 83.7 degrees at ff_cold, against 141 kHz, 86.3 degrees and 361 kHz, 84.1 degrees before. The figures in the table come from `signoff sim signoff/pyrtia.toml offset` at all five corners with 30 samples.

The row is met at every corner, with 3.6% of margin at ff_hot. A further step must go into the core, where the two sinks (10 um by 0.5 um each) and the input pair give about 1.1 uA each. A sink of four times the area halves its share but adds drain capacitance on each input, and the layout would have to be redrawn.

## Attempt 3, with every signal-path block and the loop drawn

With tia_post, tia_buffer and offset_loop drawn and simulated from their merged extractions, the row missed at ff_hot with 2.69 uA. Every change of a netlist draws a new set of 30 samples, so the same design was run again with 150 samples (`signoff sim signoff/pyrtia.toml offset --corner ff_hot --samples 150`). That gave 2.51 uA on the drawn blocks and 2.49 uA with every block on its schematic, so the design sat at the limit and the 2.29 to 2.41 uA of the earlier sign-off runs came from a favourable draw.

A split with 150 samples at ff_hot (`signoff sim sweeps/offset_split.toml split_* --samples 150`, schematic) gave tia_input 1.84 uA (pair 1.39, loads 0.47, RF 0.39, sinks 1.03), tia_post 1.16 (pair 1.05, loads 0.51), tia_buffer 0.75 and offset_loop 0.96 uA. A scratch split of the sinks by group gave 0.97 uA to their degeneration resistors and 0.30 uA to the sink devices, so the first change of this attempt, the sinks drawn at 20 um by 1 um (four times the area at the same W/L), did not move the row. A scratch split of the loop gave 0.55 uA to the control and reference copies, 0.52 uA to their degeneration resistors, 0.43 uA to the replica and subtractor resistor strings and 0.30 uA to the replicas and the subtractor.

Each sink's 2.4 kohm of degeneration is now four res_high_po_1p41 resistors of l = 40.4 um in parallel (2.396 kohm at tt against 2.397 kohm for one of l = 9.2 um), 17 times the area. The sinks' share fell to 0.43 uA (30 samples at ff_hot).

| corner | 30 samples, signoff's seeds (uA) |
|---|---|
| tt | 2.24 |
| ss_cold | 2.02 |
| ss_hot | 2.19 |
| ff_cold | 2.29 |
| ff_hot | 2.59 |

These come from `signoff sim signoff/pyrtia.toml offset` at the five corners on the drawn blocks before the sign-off run. With 150 samples at ff_hot the sigma is 2.34 uA, down from 2.51 uA. The bandwidth at ss_hot fell from 835 to 824 MHz with the larger sinks, and loop_margin is 84 mV at ss_cold.

The three pairs alone give 1.90 uA at ff_hot (input pair 1.39, post-amplifier pair 1.05, buffer 0.75). The input pair's area is set by the bandwidth, since its gate capacitance sits on the inputs, and the post-amplifier and buffer are drawn at 14.9 of 15 fF on o2 and 39.6 of 40 fF on the line, so a larger pair or more load resistors in either breaks its wiring budget. The copies of the loop are 30 times the OTA's mirror device, whose size sets the control window. The row therefore stays in signoff/pending with these three recorded attempts.
