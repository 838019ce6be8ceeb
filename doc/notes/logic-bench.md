# Sequencer bench around the model

## Design

The logic bench runs rtl/selftest_seq.sv unchanged around the real-number model rx_model in Icarus, with the model's parameters simulated at tt in the same command. scripts/logic_bench.py runs scripts/model_params.py for the receive-mode parameters and scripts/test_params.py for the test-mode parameters, writes both into one parameter file, and then runs two Icarus testbenches: benches/logic/sequencer_tb.sv with the model, and benches/logic/reset_tb.sv with the sequencer alone. The bench fails when a simulation, a measure, a parameter line or a printed count is missing or cannot be read.

| figure | meaning |
|---|---|
| logic.failures | failed checks of the sequencer bench (row logic_bench) |
| logic.reset_unknowns | output bits that are unknown in reset and just after it (row logic_reset) |
| logic.reset_not_low | samples in reset at which some output is not low |
| logic.dies | dies run |
| logic.ambiguous_dies | dies for which noise allows more than one outcome |
| logic.passing_dies | dies whose pass flag was high |

The test-mode parameters are printed as well, together with staircase_residual_v (largest deviation of the staircase from its linear fit) and comparator_residual_v (the mean of the two swap thresholds, which the model does not hold).

## Test-mode parameters

benches/model/dac_staircase.sp holds the receiver in test mode with no light, its digital inputs driven through the kit's buf_2 cells, and takes the operating point at each of the 16 codes. The codes form a full factorial of the four bits, so the least-squares step of each bit is the mean output with the bit set less the mean with it clear. A staircase alone gives only the products of the gain and the currents. The gain z_test_ohm therefore comes from a bench current step of ±1 µA at codes 7 and 8, and the bit currents are the steps divided by that gain. Each DAC cell steers its current to one input or the other, so dac_zero_a is minus half the sum of the bit currents. open_offset_a is the intercept divided by the gain, less dac_zero_a.

benches/model/comparator_threshold.sp is the comparator bench with its offset, delay and noise measures. It searches the threshold with swap low and high, takes the clock-to-q delay from the deciding clock edge, and estimates the noise from .noise of the frozen pre-amplifying phase weighted by the integration window, since ngspice devices are silent in transient. comparator_offset_v is minus the swap-low threshold.

At tt on the extracted core the decks give:

| parameter | value |
|---|---|
| z_test_ohm | 2086 Ω |
| dac_bit_a_0 to dac_bit_a_3 | 1.99, 3.97, 7.95, 15.96 µA |
| dac_zero_a | −14.94 µA |
| open_offset_a | 0.01 µA |
| staircase residual | 74 µV |
| comparator_offset_v | −0.01 mV (the search resolution is 0.02 mV) |
| comparator_noise_v | 0.20 mV rms, estimate from .noise |
| comparator_delay_s | 1.82 ns from the falling clock edge |

The transistor comparator decides while clk is low, so its delay is measured from the falling edge, on which it decides.

## Dies

400 dies are drawn from a fixed seed. Each gets a chain offset (offset_a) uniform over ±18 µA, which covers null codes beyond 0 and 15, and a comparator offset (comparator_offset_v) uniform over ±4 LSB at the output, which moves the two search results up to eight codes apart. The model's noise generators are started from a seed per die. For each die the bench runs a full sequence and checks the code and pass flag. It then forces code 4 and code 11 for 20 cycles each, as the tester does, and checks on every cycle that test and dac_en are high, swap and busy are low, dac equals the forced code and the last result is kept. The mean of v_od over the last 10 cycles of each code must lie within 6σ/√10 plus 1% of the output that die must give, with σ as below. The band is wider than for a decision because 800 means are checked in every run. After force_en falls, test and dac_en must be low and the result kept.

## Reference

The expected outcome is computed in the testbench from the sequence described in the architecture and not from the sequencer's code. The die's output at code c is vlim·tanh(z_test·(dac_zero + Σ bits of c + offset_a)/vlim), the model's test-mode transfer with its limiter, which compresses the forced-code outputs of the dies with the largest offsets by 3 to 5%. With swap low the decision is high when that output plus the comparator offset is above zero, and with swap high when the output less the comparator offset is above zero. A decision whose margin is within 3.5σ of zero may go either way, with σ the root sum of squares of comparator_noise_v and noise_wide_a_rms·z_test_ohm, the model's noise integrated to 20 GHz. The reference follows both branches of every such decision through both searches and the four flip checks, and collects every code and pass flag that the die may give. The sequencer's result must be one of them.

At 3.5σ one vote goes wrong with a probability of 2.3e-4, and a majority of three with about 1.6e-7, so a good sequencer misses less than once in a thousand runs of the bench. With 0.73 mV of decision noise against an LSB of 4.15 mV the band covers more than half of the axis around each code edge, so most dies meet at least one uncertain decision. With the fixed seeds 338 of the 400 dies allow more than one outcome, usually two neighbouring codes or a pass flag either way.

## Reset

reset_tb.sv drives every input of the sequencer to a known level, pulls rst_n low before any clock edge, and counts unknown output bits before the first clock edge, after four clock edges in reset, and after four more cycles in idle. Every output must also be low while reset is asserted. See logic-reset-edge.md for why rst_n is driven low at time 0.

## Fault

tests/faults/flip_clamp_wrap.patch clamps the high flip-check code only when the larger search result is 15. A result of 14 then wraps to code 0, and a good die whose result in one order is 14 fails. On a copy of the sequencer with the patch applied, the sequencer bench with the parameters of the tt run below counted 4 failed checks (189 passing dies) against none (203 passing dies) without it. The fault run of signoff reruns the logic bench with the patch.

## Run

The testbench runs the model at a 100 ps step, which keeps 400 dies to about 2.5 minutes of Icarus time. At that step the model's noise above 5 GHz is not generated, so the decisions are slightly quieter than the 3.5σ band assumes, which only widens the set of accepted outcomes. `signoff sim signoff/pyrtia.toml logic --corner tt` on the merged extraction gave logic.failures = 0 and logic.reset_unknowns = 0, with 203 passing and 338 ambiguous dies of 400, in 2.9 CPU minutes with the transistor decks.

Before the model was merged, the testbench was developed against a minimal stand-in of rx_model that was never committed. Its first run with the model gave 96 failures, every one a forced-code mean of a die with a large offset, because the reference then took the test-mode transfer as linear and the model's limiter compresses it. The reference now applies the same limiter.
