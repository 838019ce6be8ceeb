# Limiting-amplifier loop: too little loop gain from the line

## What failed

With the low-pass on outp/outn and a transconductor of 32 µm by 0.3 µm at 0.3 mA, the first four-stage amplifier's residual offset came to -0.48 / 0.44 mV (3σ ends of 30 samples) at ff_hot against ±0.5 mV, with a loop gain of 21 dB there. Raising the transconductor's gm further cost bandwidth, since its drain capacitance on s1 already took the amplifier from 1490 to 1413 MHz at ss_hot.

## Cause

The output stage's gain into 25 Ω is below one and falls at ff_hot, and it lies inside the loop when the loop senses the line. Its own offset needs no cancelling, because it reaches the input divided by the whole gain.

## Fix

The loop senses pdp/pdn, which raised the loop gain by 4 dB at ff_hot with the same transconductor. Once the amplifier had six stages, the extra gain allowed a transconductor of 8 µm by 0.15 µm at 0.15 mA, which costs 1.4% of the amplifier's bandwidth at ss_hot (1811 to 1787 MHz) instead of 5%, with a loop gain of 26 to 31 dB over the corners and a residual of -0.23 / 0.25 mV at ff_hot. The longer constant-gm reference of doc/notes/lim-gain-mismatch.md later brought the loop gain to 25.5 to 28.7 dB and the residual at ff_hot to 0.316 mV at 3σ.
