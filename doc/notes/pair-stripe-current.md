# Current in the pair stripes of the post-amplifier and buffer

## What failed

At overload the whole tail of each pair flows in one side. The first drawn buffer carried each drain stripe's current (0.81 mA) in a 0.23 µm metal1 finger through one via1 cut, about 3.5 mA/µm. The post-amplifier's stripes carried 0.36 mA the same way (1.55 mA/µm), and each of its loads took its part's whole current (1.6 mA) through one via1 and one via2 cut of the stacked contact on the resistor head.

## Cause

The stripe metal was cut back to the outer end of each stripe to hold the output wiring budgets (doc/notes/buffer-output-wiring.md, doc/notes/post-output-wiring.md), and every stripe met its bar through a single via1 cut. Both were sized for capacitance and not for the tail at ff_hot.

## Currents at ff_hot

The tails were read from an operating point of the receiver schematic at ff_hot, with the power bench's deck from `signoff sim signoff/pyrtia.toml power --corner ff_hot --schematic` changed to an .op that prints the device currents. Balanced, the buffer's tail is 7.80 mA and the post-amplifier's 3.07 mA. With 2 mA of photocurrent on one input, the buffer's whole tail is in one side at 7.95 mA, and with 20 mA it is 8.07 mA, while the post-amplifier's tail reaches 3.22 mA. The stripes are sized for 8.1 mA and 3.2 mA in one side. Note that the deck must run with signoff's .spiceinit (ngbehavior=hsa), since plain ngspice gives 9.17 mA and 3.67 mA for the same tails.

## Limits

Metal1 is held to the project's 1 mA per µm of width. For the other metals and the cuts the kit's own figures are used, from the average-current entries of its technology LEF (sky130_fd_sc_hd__nom.tlef, at Tj = 90 °C, above the 85 °C of ff_hot). These are 2.8 mA/µm on metal2, 6.8 mA/µm on metal3, and 0.36, 0.29 and 0.48 mA per cut of mcon, via1 and via2. The kit gives no figure for li.

## Fix

Each buffer stripe now has via1 along the whole length of its metal1, under a metal2 plate over the contacted rows of its part. The plate meets the part's metal3 riser through via2 in a 1 µm band at the plate's outer end only, which keeps the drain and source metal3 apart. The li beyond a contacted span feeds its current into the end of the stripe's metal1, which then carries it along to the via1 cuts, so the inner stripes are drawn 0.5 µm wide. The source spans end 0.45 µm short of the middle of the finger and the drain spans 0.25 µm short, which leaves 0.7 µm between the two plates.

Each post-amplifier stripe is drawn 0.4 µm wide and meets its 0.5 µm bar through two via1 cuts side by side. Each bar meets its riser through a row of five via2 cuts under a 2.2 µm metal3 pad, and each load head through arrays of nine via1 and six via2 cuts. The drain spans were shortened from 40% to 30% of the finger, since li resistance in the drain costs no gain.

The peak currents of the metal1 fingers and of the mcon at the end of a span are estimated by a resistor ladder along one stripe (li at 12.8 Ω/sq, mcon 9.3 Ω, via1 4.5 Ω, from the same LEF), with the channel current entering the li evenly along the finger.

| block | part | current at ff_hot | metal, cuts | density or current per cut |
|---|---|---|---|---|
| tia_buffer | inner source stripe (two fingers) | 0.81 mA, 0.46 mA along the metal1 | metal1 0.50 µm, five via1 | 0.93 mA/µm, 0.17 mA per via1 |
| tia_buffer | edge source stripe (one finger) | 0.41 mA, 0.23 mA along the metal1 | metal1 0.26 µm, five via1 | 0.89 mA/µm, 0.09 mA per via1 |
| tia_buffer | drain stripe (two fingers) | 0.81 mA, 0.40 mA along the metal1 | metal1 0.50 µm, five via1 | 0.81 mA/µm, 0.17 mA per via1 |
| tia_buffer | source plate of a part | 4.05 mA | metal2 5.1 µm, 18 via2 | 0.80 mA/µm, 0.23 mA per via2 |
| tia_buffer | drain plate of a part | 4.05 mA | metal2 4.3 µm, 18 via2 | 0.94 mA/µm, 0.23 mA per via2 |
| tia_buffer | riser of a part | 4.05 mA | metal3 4.0 µm | 1.01 mA/µm |
| tia_post | source or drain stripe (two fingers) | 0.36 mA | metal1 0.40 µm, two via1 | 0.89 mA/µm, 0.18 mA per via1 |
| tia_post | edge stripe (one finger) | 0.18 mA | metal1 0.40 µm, two via1 | 0.45 mA/µm, 0.09 mA per via1 |
| tia_post | bar of a part | 0.71 mA beside the via2 row | metal2 0.50 µm, five via2 | 1.42 mA/µm, 0.32 mA per via2 |
| tia_post | riser of a part | 1.6 mA | metal3 1.2 µm | 1.33 mA/µm |
| tia_post | load head | 1.6 mA | nine via1, six via2 | 0.18 mA per via1, 0.27 mA per via2 |
| tia_post | riser to the tail rail | 1.6 mA | six via2 | 0.27 mA per via2 |

Every metal1 finger is within 1 mA/µm and every via1 and via2 within the kit's figure. The post-amplifier's bars and risers and the buffer's risers are within the kit's figures for metal2 and metal3 but above 1 mA/µm. Widening them was tried: via2 rows of 4.2 µm under 4.4 µm pads, which leave each bar a single stripe's current (0.71 mA/µm), raised o2n from 14.85 to 15.22 fF, over its budget.

## Wiring on the outputs

Summed per net from build/signoff/BLOCK/netlists/BLOCK.spice of `signoff run` on signoff/tia_post.toml and signoff/tia_buffer.toml, extracted layout.

| net | budget | before | now |
|---|---|---|---|
| tia_post o2n (outn) | 15 fF | 14.51 fF | 14.85 fF |
| tia_post o2p (outp) | 15 fF | 12.82 fF | 13.13 fF |
| tia_buffer outp | 40 fF | 38.27 fF | 39.63 fF |
| tia_buffer outn | 40 fF | 35.03 fF | 36.41 fF |

On the buffer most of the rise is coupling to tail (8.27 to 9.39 fF on outp). With the drain and source plates 0.3 µm apart and metal3 over the whole of both, outp carried 40.96 fF. The wider metal1 costs about 0.7 fF on each output against 0.26 µm fingers.

## Open

The mcon at the end of each contacted span takes nearly all of the li current fed from beyond the span, because 0.36 µm of li (27 Ω) is three times the resistance of one mcon. By the ladder it carries 0.40 mA on a buffer drain stripe and 0.46 mA on an inner buffer source stripe, above the kit's 0.36 mA. The first drawn buffer, with longer spans, carried about 0.37 mA there, so the plates traded 0.03 to 0.09 mA at these cuts for output wiring. The post-amplifier's end mcons carry 0.22 mA. With 5 µm fingers the buffer's end mcons stay above 0.36 mA unless each span covers more than half its stripe, which the two plates of a part cannot both do, and contacts along the whole stripe cost about 10 fF on each output (doc/notes/buffer-output-wiring.md). Meeting the mcon figure needs less current a stripe, and the attempt below shows what that costs.

## Attempt with shorter fingers

Each device was drawn as 40 fingers of 2.5 µm (two parts of 20), with the schematic's nf and junctions to match, which halves each stripe's current. Each source span covered the lower 0.8 µm of its stripe and each drain span the 0.8 µm that ends 0.25 µm below the top, 0.6 µm apart, with two mcon and two via1 cuts each. Every plate met its riser through 18 via2 cuts over its whole height, and the stripes were 0.3 µm of metal1 (0.26 µm at the edges). The wider row raised outp to 44.4 fF in `signoff extract`. To win it back, the tap strip over the pair, whose metal1 alone put 3 fF on outp, was moved below the pair and joined on li, and the outp bus was ended 1.5 µm inside its column's strap. The ladder gives, at 8.1 mA in one side:

| part | current | end mcon | metal1 | via1 or via2 |
|---|---|---|---|---|
| inner source stripe (two fingers) | 0.41 mA | 0.28 mA | 0.93 mA/µm | 0.20 mA per via1 |
| edge source stripe (one finger) | 0.20 mA | 0.14 mA | 0.54 mA/µm | 0.10 mA per via1 |
| drain stripe (two fingers) | 0.41 mA | 0.26 mA | 0.87 mA/µm | 0.20 mA per via1 |
| plate of a part | 4.05 mA | | | 0.23 mA per via2 |

In `signoff run signoff/tia_buffer.toml` on this layout, DRC, LVS and the column strap fault passed, and the extracted netlist carried 39.99 fF on outp and 39.20 fF on outn. The receiver's ac bench with the drawn blocks extracted and bias, idac and comparator as schematics (`signoff sim signoff/pyrtia.toml ac` after `make layout extract`) gave 830.8 MHz at ss_hot against 835.0 MHz, and 64.66 dBΩ at ff_hot against 65.0 dBΩ.

The run failed buffer_stage_bandwidth at ss_cold, where the gain never fell 3 dB below its value at 10 MHz. The kit's model gives a 2.5 µm finger less transconductance than a 5 µm one at the same total width, so the buffer lost 0.3 to 1.3 dB of gain, while the plateau that the gate-drain feedthrough sets above the output pole hardly moved. At ss_cold it lay 2.98 dB below the gain at 10 MHz, against 3.20 dB for the drawn pair. The schematic shows the same loss (-4.60 dB with 20 fingers, -5.11 dB with 40, in the same deck at ss_cold). The table compares the extracted layouts in the decks of that run.

| corner | gain at 10 MHz, 20 fingers | 40 fingers | -3 dB, 20 fingers | 40 fingers |
|---|---|---|---|---|
| tt | -3.51 dB | -4.05 dB | 124 GHz | 175 GHz |
| ss_cold | -4.75 dB | -5.28 dB | 341 GHz | no edge |
| ss_hot | -4.46 dB | -5.24 dB | 139 GHz | 608 GHz |
| ff_cold | -1.49 dB | -2.81 dB | 98 GHz | 140 GHz |
| ff_hot | -2.77 dB | -3.09 dB | 124 GHz | 142 GHz |

28 fingers of 3.57 µm, with 1.4 µm source spans, gave 0.33 mA at the end mcon by the ladder and 38.3 fF on outp and 37.6 fF on outn from `signoff extract`, but at ss_cold its gain was -5.11 dB and its plateau again lay above the edge. The pair therefore keeps 20 fingers of 5 µm, and its end mcons stay above the kit's figure.
