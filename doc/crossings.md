# Corner crossings

The five locked corners pair slow transistors with low supply and high passives, and fast transistors with high supply and low passives. The specification's ranges (1.62 to 1.98 V, -40 to 85 C, each model corner) also allow the crossings below. Each block's shortest bench was run once at each of them at nominal devices (no mismatch), with tia_input, tia_post, tia_buffer and offset_loop simulated from their merged extractions and bias, idac and comparator on the schematic, with estimated wire loads between blocks.

| crossing | transistors | vdd (V) | temp (C) | res, cap | why it is the worst of its kind |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -40 | high | slow and cold devices at the highest supply, with the passives of the locked slow corners |
| ff_hot_low | ff | 1.62 | 85 | low | fast and hot devices at the lowest supply, with the passives of the locked fast corners |
| ss_rlow | ss | 1.62 | 85 | low | the constant-gm tails rise as the resistors fall and as the mobility falls with heat, so the load drops of tia_post and tia_buffer are largest here, at the lowest supply, while gm·R of the input stage and the transimpedance are lowest |
| ff_rhigh | ff | 1.98 | -40 | high | cold fast devices give the most gm and high resistors the largest RF and degeneration, so the input stage's loop gain and the offset loop's unity-gain frequency are highest here |

## Command

`make crossings` runs every bench at every crossing, one bench at one corner at a time on two cores, from the configuration sweeps/crossings.toml (outside signoff/, accepted by `signoff validate`). signoff accepts the crossings as corners of that configuration, so no plain ngspice deck is needed. The configuration's rows hold each figure to the specification's limit, or to the plan's rule where the specification gives none. Its output is collected in build/crossings/summary.txt. The figures below are from the run on 2026-12-21 at commit 25900c8 (build/crossings/summary.txt of `make crossings`). Earlier runs at commits 665c4e9 and e9a2481, with only the core drawn, gave the same verdicts.

## Results

| block | bench | figure | limit | ss_cold_high | ff_hot_low | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|---|---|
| signal path | ac | transimpedance (dBΩ) | ≥ 60 | 69.27 | 63.16 | 63.01 | 70.79 |
| signal path | ac | bandwidth (MHz) | ≥ 600 | 973 | 942 | 972 | 1001 |
| offset loop | dcshift | output shift (mV) | ≤ 10 | 0.97 | 1.70 | 0.93 | 0.90 |
| offset loop | dcshift | smallest vds − vdsat (mV) | ≥ 50 | 150 | 96 | 228 | 268 |
| offset loop | stab | phase margin, input stage (deg) | ≥ 45 | 80.4 | 94.5 | 91.3 | 80.7 |
| offset loop | stab | phase margin, offset loop (deg) | ≥ 60 | 81.5 | 85.4 | 85.3 | 79.6 |
| offset loop | stab | unity-gain frequency (kHz) | 50 to 500 | 208 | 106 | 98 | 267 |
| offset loop | stab | loop gain at 1 Hz (dB) | | 48.1 | 39.8 | 42.6 | 50.2 |
| bias | startup | reference current after start-up (%) | 90 to 110 | 100 | 100 | 100 | 100 |
| comparator | comparator | failed measures | 0 | 0 | 0 | 0 | 0 |
| comparator | comparator | offset at nominal devices (mV) | | -0.001 | 0.001 | 0.001 | -0.001 |
| comparator | comparator | delay at 5 mV (ps) | | 1645 | 1938 | 2975 | 1127 |
| comparator | comparator | decision 10 µV above threshold (ns) | | 2.44 | 2.77 | 4.49 | 1.61 |
| comparator | comparator | margin to the sequencer's sampling edge (ns) | ≥ 1 | 7.56 | 7.23 | 5.51 | 8.39 |
| DAC | dcshift | test-mode margin at code 8 (mV) | ≥ 50 | 201 | 145 | 228 | 324 |
| DAC | offset | test-mode transimpedance, codes 7 and 8 (kΩ) | ≥ 1 | 2.95 | 1.42 | 1.26 | 3.87 |
| DAC | offset | open-loop offset at nominal devices (µA) | | -0.182 | -0.182 | -0.175 | -0.188 |

Every block works at every crossing and every row holds, so no failure was met and nothing was mended. The smallest headroom is 96 mV at ff_hot_low, in the case with 100 µA on inp and 20 µA on inn, and the lowest transimpedance is 63.0 dBΩ at ss_rlow. The slowest comparator decision 10 µV above its threshold is 4.49 ns at ss_rlow, which leaves 5.51 ns before the falling edge at which the sequencer takes q. In this run the comparator bench measured the decision time itself. It has since moved, with the same deck lines, into the nominal bench comparator_timing, which `make crossings` now runs.

## Not run here

The noise, eye, overload, chain, selftest and power benches and the mismatch runs were not repeated at the crossings, since these runs cover each block's shortest bench only.
