# Self-test sequencer

## Design

The sequencer (rtl/selftest_seq.sv) finds the output offset of the receiver as a DAC code. A rising edge on start raises test and dac_en, which opens the offset loop, enables the DAC and ungates the comparator clock. After WAIT cycles it runs a 4-bit successive approximation with swap low (result c1) and again with swap high and the decision inverted (result c2). It then checks that the decision flips across the result in both orders. At the end test and dac_en fall, done rises, and code and pass hold the result until the next start or reset.

Every trial takes SETTLE + VOTES cycles. The trial code is applied at a rising edge, the chain settles for SETTLE cycles, and q is then sampled on VOTES rising edges. The decision is the majority of those samples. The comparator decides while clk is low, so each sample holds the decision made half a cycle earlier and never races the sampling edge.

| parameter | default | meaning |
|---|---|---|
| WAIT | 32 | cycles from test rising to the first trial, for the offset loop's sink-gate filter to settle; eight of its slow-corner time constants (35.6 ns at ss_cold) take 285 ns |
| SETTLE | 2 | cycles between a code change and the first vote |
| VOTES | 3 | comparator decisions in each majority |

Parameters can be overridden at compile time, for example `iverilog -g2012 -Pselftest_seq.WAIT=200`.

With the defaults the sequence takes 92 cycles (0.92 µs at 100 MHz): 32 cycles of waiting and twelve trials of five cycles (four in each search order and four flip checks).

## Ports

| port | direction | function |
|---|---|---|
| clk | in | 100 MHz test clock, rising edge |
| rst_n | in | asynchronous reset, active low, clears every output |
| start | in | a rising edge starts the sequence while it is idle |
| force_en | in | holds the forced code while high |
| force_code[3:0] | in | DAC code applied while force_en is high |
| q | in | comparator decision |
| test | out | opens the offset loop and enables the comparator clock |
| swap | out | exchanges the comparator inputs |
| dac[3:0], dac_en | out | DAC code and enable |
| busy | out | high while the sequence runs |
| done | out | high from the end of a sequence until the next start or reset |
| pass | out | self-test result, valid with done |
| code[3:0] | out | reported offset code, valid with done |

The forced-code input is named force_en because force is a reserved word in Verilog. In the co-simulation hookup (benches/sequencer.inc) the bench node is still called force.

## Reported code and pass flag

Each search returns the largest code whose decision is still low, which is the floor of that order's threshold. The mean of the two results therefore sits half an LSB below the true null on average, so ties round up: code = (c1 + c2 + 1) / 2 in integer arithmetic.

The pass flag requires all of the following:

- code within 3 to 12
- neither c1 nor c2 equal to 0 or 15
- in each order, a low decision at min(c1, c2) − 1 and a high decision at max(c1, c2) + 2, with the codes clamped to 0 and 15

The check codes sit at least one LSB beyond each order's own threshold. At the codes next to the threshold, comparator noise (1 mV rms) plus chain noise (0.66 mV rms) against a 4.4 mV LSB is estimated to fail about 30% of good dies. In the Icarus bench at 0.27 LSB rms of decision noise, a check at min(c1, c2) and max(c1, c2) + 1 passed 290 of 400 good dies with single decisions and 327 with a majority of three. With the codes one step further out all 400 passed, with three votes and also with one. The majority of three is kept as margin for a noisier comparator. The check also requires the direction of the flip, so a reversed DAC or a stuck comparator fails.

## Forced code

While force_en is high, test and dac_en are held high, swap is low and dac follows force_code one cycle later. This is how the tester reads the gain from the DC output at codes 4 and 11. Force takes priority. A running sequence is abandoned, busy falls and done stays low. The result of an earlier finished sequence is kept. When force_en falls, test and dac_en fall and the sequencer waits for a new rising edge on start.

## Verification

tests/selftest_seq_tb.sv places the sequencer in a behavioural chain and comparator, with currents referred to the input and 1 LSB equal to 2 µA. Every noise-free case is compared with a reference search of its own and with the true null code (15 − offset in µA) / 2.

| case | expected |
|---|---|
| comparator offset +3 and −3 LSB, null code 7.3 | pass, code 7 |
| null codes 4.2 and 11.6 with ±3 LSB comparator offset | pass, codes 4 and 11 |
| chain offsets of +20 and −20 µA | fail, clamped at code 0 and 15 |
| null code 2.3 | fail, code 2 is outside the window |
| comparator stuck high or low, DAC polarity reversed | fail |
| old loop correction of +5.5 µA decaying with 40 ns, comparator +1 LSB | pass, c1 and c2 equal to the reference |
| 400 good dies with 0.27 LSB rms decision noise | pass rate at least 99% |
| forced codes 4 and 11, from idle and during a sequence | codes applied, sequence abandoned, old result kept |
| reset before any clock edge and during a sequence | every output known and low |

The decaying-correction case puts the first trial 0.2 µA from flipping. The time constant of 40 ns bounds the filter's measured step response at the slow corners. With a filter of 106 ns the case passes with WAIT of 40 and of 128 cycles and fails with the 10 cycles first planned. Outputs that are unknown after reset are counted as reset_unknowns.

The bench is run with

    iverilog -g2012 -o build/selftest_seq_tb.vvp rtl/selftest_seq.sv tests/selftest_seq_tb.sv && vvp -n build/selftest_seq_tb.vvp

and prints reset_unknowns and failures last. tests/test_sequencer.py runs the same bench under pytest.
