# Open-loop offset above its budget

## What failed

The offset bench draws 30 mismatch samples at each corner and prints the open-loop offset in test mode (open_ua), referred to the input through the DAC step between codes 7 and 8. Its sigma is 4.9 uA at tt, 4.3 uA at ss_cold, 4.6 uA at ss_hot, 4.7 uA at ff_cold and 5.8 uA at ff_hot, against a budget of 2.5 uA. The loop-active offset row is met at every corner, so receive mode is not affected. The self-test is, because with a 3-sigma open-loop offset near 15 uA some dies land outside codes 3 to 12, the window its pass flag accepts.

## Cause

A scratch copy of the bench that also prints the difference of the two sink currents gives a sigma of 1.4 uA for the sinks, their replicas and the control and reference copies. The remaining 4.7 uA, taken by difference, comes from the signal path, where the offsets of the post-amplifier and input pairs and of the load resistors appear at the input divided by the input stage's transimpedance of about 1.1 kohm.

## Fix

None yet. The offset loop's share was already halved (see the note on the sink replicas). The rest needs larger pairs or loads in tia_input and tia_post, which trades against the bandwidth row.
