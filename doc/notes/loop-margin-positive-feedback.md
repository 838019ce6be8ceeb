# Phase margin of a loop with the wrong sign

The limiting amplifier's offset loop with its transconductor's drains exchanged (a positive-feedback loop) gave a phase margin of 271 degrees in lim_stab, and the row passed. benches/loop_gain.inc took the margin as 180 degrees plus the continuous phase at crossover, and a loop of the wrong sign starts at 180 degrees, not at 0.

The include now takes the phase at the start of the sweep into account: where it lies above 90 degrees the loop feeds back positively at low frequencies, and 360 degrees are taken off, so the margin comes out negative (−88.9 degrees for the exchanged drains at tt). The known-answer deck of tests/test_decks.py runs the same two-pole loop with its gain of the other sign and expects the known margin less 180 degrees. The receiver's stab bench and the offset loop's loop_stab bench give the same margins as before, since their loops start near 0 degrees.
