# Comparator decision against the sequencer's sampling edge

## What failed

The comparator decides at the falling clock edge and the sequencer took q at the next rising edge, 5 ns later. Within a few microvolts of its threshold a decision is slow, and at ss_cold the comparator bench (signoff sim, swap low, nominal) gives 4.46 ns from the deciding edge to q for an input 10 µV above the threshold. That left about 0.5 ns before the sampling edge. The majority of three votes covers one late decision, but not a margin this thin.

## Fix

The sequencer now takes q into a register (q_held) at the falling edge that starts the next decision, one whole period after the deciding edge. The comparator's SR latch holds q until the next decision resolves, and its fastest decision is several hundred picoseconds, so q does not move at that edge. The votes and the trial's last decision read q_held. The comparator bench prints the decision time 10 µV above the threshold and the time left until the sampling edge, and the row comparator_sample_margin holds that margin to at least 1 ns at every corner. At ss_cold it is 5.54 ns.

Taking q half a period later moved every vote one decision earlier, so the first vote of a trial is now a decision made 15 ns after the DAC code changes instead of 25 ns. The logic bench at tt (400 dies) and the sequencer's Icarus tests were run again with no failed check.

## Timing of the flop

In the first version the register fed the whole decision logic, which now had half a period from the falling edge. The flow at slow corner gave -0.925 ns of setup slack on the path from q_held through the trial's majority and the next code for the flip check, min(c1, c2) − 1, into dac. Both values that this code can take are now registered while the trial runs (low_if_kept, low_if_set), so q_held only selects one. The flow then gave 0.484 ns of setup slack at the slow corner and 0.197 ns of hold slack at the fast corner, with no routing, antenna or DRC violation. constraint.sdc gives q an input delay of 5.0 ns (maximum) and 0.3 ns (minimum) after the falling edge.
