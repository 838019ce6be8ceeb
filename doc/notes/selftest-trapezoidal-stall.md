# Selftest bench stalled at 1.62 V

## What failed

In the first run over all corners the selftest and selftest_low benches stopped at ss_cold and ss_hot with `Timestep too small` 7 ns after force raised test again, at the start of the forced staircase. The self-test itself had finished with code 4 and pass. tt, ff_cold and ff_hot ran to the end.

## Cause

Trapezoidal integration stalled when test, dac_en and the DAC code switched together at 1.62 V. Moving the staircase 300 ns later gave the same stall 7 ns after test rose, so the spacing between the two test-mode entries is not the cause. The same deck at ss_cold with Gear integration ran to the end and gave code 4, a crossing at code 4.80 and 2.27 kohm, in line with tt.

## Fix

The two selftest decks integrate with Gear (`.option method=gear` in benches/selftest.inc). The circuit is unchanged. The chain bench, which enters test mode once, still runs with the default method at every corner.
