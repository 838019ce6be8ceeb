# Corner crossings

The five locked corners pair slow transistors with low supply and high passives, and fast transistors with high supply and low passives. The specification's ranges (1.62 to 1.98 V, -40 to 85 C, each model corner) also allow the crossings below. Each block's shortest bench was run once at each of them at nominal devices (no mismatch), with tia_input extracted from its layout and the other blocks on the schematic with their estimated wire loads.

| crossing | transistors | vdd (V) | temp (C) | res, cap | why it is the worst of its kind |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -40 | high | slow and cold devices at the highest supply, with the passives of the locked slow corners |
| ff_hot_low | ff | 1.62 | 85 | low | fast and hot devices at the lowest supply, with the passives of the locked fast corners |
| ss_rlow | ss | 1.62 | 85 | low | the constant-gm tails rise as the resistors fall and as the mobility falls with heat, so the load drops of tia_post and tia_buffer are largest here, at the lowest supply, while gm·R of the input stage and the transimpedance are lowest |
| ff_rhigh | ff | 1.98 | -40 | high | cold fast devices give the most gm and high resistors the largest RF and degeneration, so the input stage's loop gain and the offset loop's unity-gain frequency are highest here |

## Command

`make crossings` runs every bench at every crossing, one bench at one corner at a time on two cores, from the configuration sweeps/crossings.toml (outside signoff/, accepted by `signoff validate`). signoff accepts the crossings as corners of that configuration, so no plain ngspice deck is needed. The configuration's rows hold each figure to the specification's limit, or to the plan's rule where the specification gives none. Its output is collected in build/crossings/summary.txt. The figures below are from the run on 2026-12-21 at commit 665c4e9, with the core's extraction merged to one device a group of fingers (build/crossings/summary.txt of `make crossings`). An earlier run at commit e9a2481, before the buffer tail was reduced to 5.2 mA and the sink-gate filter doubled, and on Magic's own netlist of the core, gave the same verdicts with 1.4 to 1.8 dB more transimpedance.

## Results

| block | bench | figure | limit | ss_cold_high | ff_hot_low | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|---|---|
| signal path | ac | transimpedance (dBΩ) | ≥ 60 | 69.29 | 63.16 | 63.03 | 70.81 |
| signal path | ac | bandwidth (MHz) | ≥ 600 | 1030 | 986 | 1022 | 1058 |
| offset loop | dcshift | output shift (mV) | ≤ 10 | 0.94 | 1.71 | 0.92 | 0.86 |
| offset loop | dcshift | smallest vds − vdsat (mV) | ≥ 50 | 147 | 94 | 245 | 266 |
| offset loop | stab | phase margin, input stage (deg) | ≥ 45 | 80.8 | 94.9 | 91.6 | 81.2 |
| offset loop | stab | phase margin, offset loop (deg) | ≥ 60 | 83.3 | 87.3 | 87.2 | 81.7 |
| offset loop | stab | unity-gain frequency (kHz) | 50 to 500 | 238 | 119 | 109 | 306 |
| offset loop | stab | loop gain at 1 Hz (dB) | | 48.3 | 40.0 | 42.7 | 50.7 |
| bias | startup | reference current after start-up (%) | 90 to 110 | 100 | 100 | 100 | 100 |
| comparator | comparator | failed measures | 0 | 0 | 0 | 0 | 0 |
| comparator | comparator | offset at nominal devices (mV) | | -0.01 | 0.01 | 0.01 | -0.01 |
| comparator | comparator | delay (ps) | | 1645 | 1938 | 2975 | 1128 |
| DAC | dcshift | test-mode margin at code 8 (mV) | ≥ 50 | 199 | 145 | 245 | 323 |
| DAC | offset | test-mode transimpedance, codes 7 and 8 (kΩ) | ≥ 1 | 2.95 | 1.42 | 1.26 | 3.87 |
| DAC | offset | open-loop offset at nominal devices (µA) | | -0.164 | -0.167 | -0.158 | -0.171 |

Every block works at every crossing and every row holds, so no failure was met and nothing was mended. The smallest headroom is 94 mV at ff_hot_low, in the case with 100 µA on inp and 20 µA on inn, and the lowest transimpedance is 63.0 dBΩ at ss_rlow. The highest unity-gain frequency of the offset loop is 306 kHz at ff_rhigh, just below the 308 kHz of the locked ff_cold corner.

The comparator bench takes its LSB from the supply alone (1.6 kΩ of chain transimpedance above 1.9 V, 2.2 kΩ below), so its offset in LSB is not the chain's at a crossing. The chain's own LSB there is 2 µA times the test-mode transimpedance in the table, for example 2.5 mV at ss_rlow.

## Not run here

The noise, eye, overload, chain, selftest and power benches and the mismatch runs were not repeated at the crossings, since these runs cover each block's shortest bench only.
