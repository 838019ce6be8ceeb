# Self-test with the chain offset of the other sign

The selftest benches put a DC imbalance on one input with no light. In receive mode the offset loop cancels it, and once the sequencer raises test the loop is opened, so the search finds the open-loop offset of the chain together with the imbalance. The selftest bench of sign-off applies +5.5 µA and its search ends near code 5. benches/selftest_low.sp applies −5.5 µA, which moves the result to codes 9 and 10, on the other side of mid-scale. After the sequence the tester's staircase forces codes 0 to 15, and scripts/selftest.py finds the code at which the output crosses zero, the distance of the reported code from it and the gain that a tester reads at codes 4 and 11.

The row selftest_accuracy_low holds the code error to 1 LSB. It is a stretch row of the project's own, so it ran in every sign-off run without gating, and it now runs outside CI.

## Command

`make selftest-low` runs the bench at the five locked corners from sweeps/selftest_low.toml (outside signoff/, accepted by `signoff validate`), three runs at a time (SELFTEST_LOW_JOBS). The configuration holds the rows selftest_accuracy_low and tester_gain_low, the tester's gain with this imbalance, held to the 1 kΩ of tester_gain. signoff's output goes to build/selftest_low.out and the runs to build/selftest_low/spec. The target prints every figure and the commit and date of the run, and exits non-zero when a run fails or a row is missed.

## Results

The figures below are from `make selftest-low` on commit 25900c8 on 2026-12-21, with tia_input, tia_post, tia_buffer and offset_loop from their merged extractions and bias, idac and comparator on the schematic with estimated wire loads between blocks, at the 50 ps step limit of the test-mode decks and with the sequencer taking q at the falling edge after each decision. Every run finished and both rows were met at every corner. No run failed.

| corner | code | pass | zero crossing of the staircase (code) | code error (LSB) | tester gain (kΩ) | staircase steps down |
|---|---|---|---|---|---|---|
| tt | 10 | set | 10.318 | 0.182 | 2.105 | 0 |
| ss_cold | 10 | set | 10.404 | 0.096 | 2.095 | 0 |
| ss_hot | 10 | set | 10.620 | 0.120 | 1.954 | 0 |
| ff_cold | 9 | set | 9.996 | 0.496 | 2.697 | 0 |
| ff_hot | 10 | set | 10.219 | 0.281 | 1.868 | 0 |

An earlier run on commit df30f80, with only tia_input drawn, gave the same codes and pass flags with code errors of 0.106 to 0.486 LSB.

The sign-off run of 97edacc, at the earlier 20 ps step, gave a code error of 0.19 LSB at tt and 0.486 LSB at ff_cold. The five runs of df30f80 took 22.3 CPU minutes together (user and system time of the command).
