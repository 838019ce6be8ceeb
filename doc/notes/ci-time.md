# CI time of the sign-off run

## What failed

The sign-off run of 97edacc took 35 minutes on the 8-core CI machine against the 30 minutes that CI aims at: 186 CPU minutes of benches and 28 CPU minutes of planted faults, each taken as the span of single-threaded runs. The drawn blocks and the limiting-amplifier version will add benches, so the run must come down to at most 120 CPU minutes of benches and 10 of faults.

## Cause

Three items held most of the time. The two co-simulated self-test decks stepped at 20 ps, the step limit of the chain deck, and took 101 CPU minutes between them. The stretch row selftest_accuracy_low ran its own deck in CI although it gates nothing. The planted buffer fault must move a model figure, and the model bench held both the sine sweep and two PRBS15 records of about 80 s of Icarus time each, so the fault reran 3 minutes of model work at every corner (21 CPU minutes).

## Fix

### Test-mode step

The selftest decks (benches/selftest.inc, included by selftest.sp and selftest_low.sp) hold test mode alone, with no data record. Their transient must resolve the 100 ps edges of the test clock and the comparator's decisions at 100 MHz, not the bits of a 1.25 Gb/s record, so the step limit is now 50 ps. The chain deck holds a PRBS7 record and the self-test in one transient, since Icarus runs once in an ngspice process, and keeps its 20 ps.

benches/selftest.sp was run at every corner at both steps with `signoff sim signoff/pyrtia.toml selftest --corner C -j 1`, one corner a process, on 2026-12-21: at 20 ps from commit dc10414 and at 50 ps from commit fc42f1b, with tia_input from its merged extraction and the other blocks on the schematic. CPU minutes are the user and system time of each command. Up to three runs of this work and the work of other users shared the 8 cores, which moves the CPU time of a run by up to a quarter (the 20 ps runs took 8.5 minutes three at a time and 6.7 two at a time).

| corner | step | code | pass | zero crossing (code) | code error (LSB) | tester gain (kΩ) | steps down | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 20 ps | 4 | set | 4.8877 | 0.38772 | 2.1076 | 0 | 8.46 |
| tt | 50 ps | 4 | set | 4.8876 | 0.38762 | 2.1078 | 0 | 3.53 |
| ss_cold | 20 ps | 4 | set | 4.8016 | 0.30161 | 2.1034 | 0 | 8.59 |
| ss_cold | 50 ps | 4 | set | 4.8017 | 0.30166 | 2.1034 | 0 | 3.56 |
| ss_hot | 20 ps | 4 | set | 4.6341 | 0.13411 | 1.9626 | 0 | 8.47 |
| ss_hot | 50 ps | 4 | set | 4.6341 | 0.13411 | 1.9626 | 0 | 3.48 |
| ff_cold | 20 ps | 5 | set | 5.1687 | 0.33129 | 2.6973 | 0 | 6.65 |
| ff_cold | 50 ps | 5 | set | 5.1689 | 0.33111 | 2.6974 | 0 | 3.41 |
| ff_hot | 20 ps | 4 | set | 4.9805 | 0.48053 | 1.8674 | 0 | 6.76 |
| ff_hot | 50 ps | 4 | set | 4.9802 | 0.48022 | 1.8675 | 0 | 3.16 |

Every run finished its sequence (st_done1 = 1), and the code bits, the done and pass levels and the staircase's start and step are equal at both steps. The largest change of a printed figure is 0.065 % (the code error at ff_hot). The five runs took 17.1 CPU minutes at 50 ps against 38.9 at 20 ps.

### selftest_low

The stretch row selftest_accuracy_low and its bench left signoff/pyrtia.toml for `make selftest-low` (sweeps/selftest_low.toml), which runs the deck at the five locked corners outside CI and is recorded in doc/selftest-low.md. Its run at 50 ps took 22.3 CPU minutes.

### Model benches

The command bench model is split in two, and each half simulates its own parameters. `model` runs scripts/model_params.py without the noise deck, the model's sine sweep and the chain's .ac, and prints bw_mhz and bw_error_pct for the rows model_bandwidth and model_bw. `model_records` runs scripts/model_params.py with the noise deck and fit, then the record at the specification's estimate, the check record and the PRBS7 record at 400 µA, one after another, and holds the rows model_noise and model_record_check. The model stays in receive mode in both, so neither runs the DAC staircase and comparator decks of scripts/test_params.py (44 s a corner), and rx_model now runs without the test-mode parameters and, with noise off, without the noise shape, stopping if a run needs a group that its file lacks.

Both halves were run at tt with `signoff sim ... --corner tt -j 1` on 2026-12-21, the whole bench from commit dc10414 and the two halves from commit 032f2c5.

| figure | whole bench | model | model_records |
|---|---|---|---|
| bw_error_pct | 2.99498 | 2.99498 | |
| bw_mhz | 1032.71 | 1032.71 | |
| z_dbohm | 66.3846 | 66.3846 | |
| chain_bw_mhz | 1002.68 | 1002.68 | |
| chain_z_dbohm | 66.4092 | 66.4092 | |
| sigma_ua, sigma_wide_ua | 0.247504, 0.341076 | | 0.247504, 0.341076 |
| noise_above_1g_pct | 47.3422 | | 47.3422 |
| sensitivity_ua, sensitivity_dbm | 1.48503, −23.9647 | | 1.48503, −23.9647 |
| prbs_bits, prbs_q, prbs_errors, prbs_phase_ps | 32769, 4.29849, 1, 790 | | 32769, 4.29849, 1, 790 |
| prbs_sigma_ua, noise_error_pct | 0.344114, 0.890751 | | 0.344114, 0.890751 |
| record_sensitivity_ua, record_sensitivity_dbm | 2.07286, −22.5163 | | 2.07286, −22.5163 |
| record_check_q, record_check_errors | 5.97011, 0 | | 5.97011, 0 |
| limit_high_mv, limit_low_mv | 136.333, −136.333 | | 136.333, −136.333 |
| CPU minutes at tt | 3.93 | 0.36 | 2.97 |

The figures agree in every printed digit. At ss_hot and ff_hot model_records gave a noise error of 0.88 and 0.99 % and a check record Q of 5.98 and 5.97, and `model` gave a bandwidth error between 2.5 and 4.4 % at the other four corners (4.39 % at ff_cold and 894 MHz at ss_hot, as in the sign-off run of 97edacc). The whole bench ran its three model runs side by side, so its span of 2.8 minutes a corner in the sign-off run was less than its CPU time. With tests/faults/buffer_pair_width.patch applied to a copy, `model` gave 313, 291, 274, 354 and 342 MHz at tt, ss_cold, ss_hot, ff_cold and ff_hot, below the 600 MHz of model_bandwidth, in 1.7 CPU minutes for the five corners.

### Logic fault

tests/faults/flip_clamp_wrap.patch changes only the sequencer, and its fault run repeats the whole logic bench. `signoff sim signoff/pyrtia.toml logic --corner tt -j 1` on 2026-12-21 (commit df30f80) took 4.4 CPU minutes on the shared machine, with 0 failures, 203 passing and 340 ambiguous dies of 400. The times of its files give the split.

| part | seconds |
|---|---|
| receive-mode decks of scripts/model_params.py (blocks, loop gain, DC transfer, .noise) | 11 |
| DAC staircase deck | 15 |
| comparator threshold deck | 29 |
| sequencer bench, 400 dies in Icarus | 224 |
| reset bench | below 1 |

Four fifths of the time is the 400 dies. Each die runs the whole sequence and both forced codes, about 1.34 µs of model time (536 µs for the 400 dies) at the 100 ps step, so the model takes 5.4 million steps with six Gaussian draws each. The time was not cut. Fewer dies or fewer checks lose coverage of the pass window, and a longer step narrows the noise that the decisions see, which weakens the stimulus against which every outcome is judged. The transistor decks must stay, since benches share no results and the bench cannot tell that a fault touched only the sequencer. The model's check of its parameter groups runs at the first step and on each change of test, dac_en or the noise scale, not inside the step, so the 400 dies cost what they did: with the parameter file of the run above, the sequencer bench took 222.6 CPU seconds with the model before the split and 220.9 with the model of commit 8badda8, one after the other on one core.

### Whole run

scripts/bench_times.py gives the CPU minutes of each bench and fault of a sign-off run folder. signoff's report.json holds the wall time of each check but not of a run, so the script takes each run's span from its first to its last file, which is its CPU time while the run has a core of its own. The estimate below keeps the sign-off run of 97edacc for every bench that did not change and takes the changed ones from the runs above (user and system time, five corners).

| bench | 97edacc, CPU minutes | now, CPU minutes | source of the new figure |
|---|---|---|---|
| selftest | 48.4 | 17.1 | five runs at 50 ps |
| selftest_low | 52.4 | 0 | outside CI, 22.3 in make selftest-low |
| model | 14.0 | 1.8 | five runs |
| model_records | | 15.2 | runs at tt, ss_hot and ff_hot (2.97, 3.07 and 3.09), their mean times five |
| the other 15 benches, input_ac of tia_input.toml among them | 71.0 | 71.0 | the sign-off run of 97edacc |
| all | 186 | 105 | |

The test-mode runs here took 38.9 CPU minutes at 20 ps against 48.4 in the sign-off run, whose spans count the waits of a full machine, so the selftest bench may take up to 21 minutes there, and the benches about 110. The planted faults come to about 8.5 CPU minutes: the buffer fault's five runs of `model` took 1.7 minutes, the logic fault took 6.5 in the sign-off run of 97edacc, and the dcshift fault 0.3. The whole run has not been timed since these changes.

## After the signal path and the loop were drawn

### What failed

The first sign-off run with tia_post, tia_buffer and offset_loop drawn (`.ci/run` in a clean clone of commit 9ba58f1 with an empty HOME, 2026-12-21) took 26.5 minutes of wall time, but 146.9 CPU minutes of benches against 120 (5.2 of planted faults). The transient benches had slowed by about half: a chain run took 8.4 minutes at 20 ps and a selftest run 5.9 minutes at 50 ps.

### Cause

The offset loop's extraction. The eye bench at tt took 118 CPU seconds with the four drawn blocks extracted, 83 s with offset_loop alone on its schematic and 81 s with every block on its schematic, one run a process. The extraction has the schematic's 98 nodes and 126 devices and adds 623 wiring capacitors, and the time follows the coupling capacitors among its resistor strings, the integrator and vref nodes and the control nodes: scratch copies of the extraction without the capacitors on int and vref, on the string nodes, or on ctl, test, mir and tail gave 85, 80 and 83 s. Those copies were diagnostics only, and the receiver benches simulate the whole merged extraction.

### Fix

Three decks changed their step limit and one bench was split. Each pair of runs below was made with `signoff sim signoff/pyrtia.toml BENCH --corner C -j 1`, one corner a process, on 2026-12-21, with the four drawn blocks from their merged extractions: the slower step from the sign-off run of 9ba58f1, the faster one from a scratch copy of the same commit with only the step changed. CPU minutes of the slower step are the mean over the bench's five runs in that sign-off run, from scripts/bench_times.py (eight runs on eight cores), and those of the faster step the user time of each command.

The chain deck steps at 50 ps. Its data record of 800 ps bits needs no finer step than its self-test, and the row it holds is the bit count.

| corner | step | bit errors | eye width (UI) | best phase (ps) | code | pass | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 20 ps | 0 | 0.9875 | 780 | 7 | set | 8.3 |
| tt | 50 ps | 0 | 0.9875 | 780 | 7 | set | 3.8 |
| ss_cold | 20 ps | 0 | 1 | 790 | 7 | set | 8.3 |
| ss_cold | 50 ps | 0 | 1 | 780 | 7 | set | 3.8 |
| ff_hot | 20 ps | 0 | 0.9875 | 780 | 7 | set | 8.3 |
| ff_hot | 50 ps | 0 | 0.9875 | 770 | 7 | set | 3.9 |

The code bits, done and pass levels and the bit counts are equal. The best sampling phase moved by one 10 ps step of the eye script's phase grid at ss_cold and ff_hot, a change of 1.3 % in a figure that no row reads. The largest level of test during the data, a check that it stays low, moved by 0.5 % (24.4 against 24.6 µV at ss_cold). ss_hot and ff_cold were not run at 50 ps before the change.

The selftest deck steps at 100 ps.

| corner | step | code | pass | zero crossing (code) | code error (LSB) | tester gain (kΩ) | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 50 ps | 4 | set | 4.89999 | 0.399987 | 2.10892 | 5.7 |
| tt | 100 ps | 4 | set | 4.9001 | 0.40008 | 2.1091 | 4.6 |
| ss_cold | 50 ps | 4 | set | 4.82009 | 0.320085 | 2.10423 | 5.7 |
| ss_cold | 100 ps | 4 | set | 4.8202 | 0.3202 | 2.1044 | 4.5 |
| ss_hot | 50 ps | 4 | set | 4.65501 | 0.155015 | 1.96404 | 5.7 |
| ss_hot | 100 ps | 4 | set | 4.6552 | 0.15517 | 1.9643 | 4.5 |
| ff_cold | 50 ps | 5 | set | 5.17982 | 0.320176 | 2.69923 | 5.7 |
| ff_cold | 100 ps | 5 | set | 5.1799 | 0.32012 | 2.699 | 4.9 |
| ff_hot | 50 ps | 5 | set | 4.98827 | 0.511728 | 1.86929 | 5.7 |
| ff_hot | 100 ps | 5 | set | 4.9881 | 0.51191 | 1.8692 | 4.8 |

Every printed figure is within 0.1 %, and the code bits, done and pass levels and staircase steps are equal.

The eye bench's record steps at 10 ps. The overload bench keeps 5 ps, since at 10 ps its eye width moved by one step of the 10 ps phase grid at ss_cold and ff_hot (1 against 0.9875 UI), which is a change of 1.25 % in the figure of horizontal_eye.

| corner | bench | step | vertical eye (%) | width (UI) | best phase (ps) | bit errors | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | eye | 5 ps | 97.771 | 0.9875 | 790 | 0 | 1.9 |
| tt | eye | 10 ps | 97.769 | 0.9875 | 790 | 0 | 1.2 |
| ss_cold | eye | 5 ps | 94.813 | 1 | 800 | 0 | 1.9 |
| ss_cold | eye | 10 ps | 94.808 | 1 | 800 | 0 | 1.1 |
| ss_hot | eye | 5 ps | 97.394 | 0.9875 | 760 | 0 | 1.9 |
| ss_hot | eye | 10 ps | 97.393 | 0.9875 | 760 | 0 | 1.2 |
| ff_cold | eye | 5 ps | 97.023 | 1 | 780 | 0 | 1.9 |
| ff_cold | eye | 10 ps | 97.020 | 1 | 780 | 0 | 1.1 |
| ff_hot | eye | 5 ps | 99.004 | 1 | 790 | 0 | 1.9 |
| ff_hot | eye | 10 ps | 99.002 | 1 | 790 | 0 | 1.1 |
| ss_cold | overload | 5 ps | 10.484 | 0.9875 | 800 | 0 | |
| ss_cold | overload | 10 ps | 10.484 | 1 | 800 | 0 | |
| ff_hot | overload | 5 ps | 27.457 | 1 | 810 | 0 | |
| ff_hot | overload | 10 ps | 27.455 | 0.9875 | 810 | 0 | |

The comparator's decision time moved into a nominal bench of its own, comparator_timing, at every corner, so the 30 mismatch samples of the comparator bench at ff_hot run the offset search alone, with 11 steps in each order as before. The decision time and its margin are the same as in the combined bench (4.4639 and 5.5361 ns at ss_cold).

The sign-off run after these changes is given in the README with its CPU minutes.

## Limiting-amplifier version

The limiting-amplifier version adds eleven benches to signoff/pyrtia.toml and one planted fault. In the sign-off run of b1fa846 (`.ci/run` in a clean clone with an empty HOME and the system python first on the PATH) they took 16.3 CPU minutes of the 85.9 in that configuration, most of it in the three PRBS7 records of rx_lim (lim_eye 4.0, lim_small 2.2 and lim_overload 4.5 CPU minutes over the five corners) and the acquisition bench (1.7). The model benches gained the amplifier's block decks and took 2.2 (model) and 11.5 (model_records) CPU minutes. The planted fault of the amplifier reruns lim_stab at every corner in 0.1 CPU minutes. The whole run took 17.7 minutes on 8 cores with 86.6 CPU minutes of benches and 4.9 of faults, within the 30 minutes that CI aims at.

The 20 µA record of rx_lim steps at 10 ps, because its 20–80 % edges read 8 % slow at 20 ps at ss_cold. The 400 µA record steps at 10 ps, since its eye width moved by one 10 ps step of the phase grid at 20 ps at ss_cold and ff_hot, and the 3 µA record at 20 ps, whose width was that of a 10 ps run at both corners.
