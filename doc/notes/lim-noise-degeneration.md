# Noise of a degenerated first stage

## What failed

The capacitive degeneration that lifts the cascade's bandwidth was first placed in the first stage (130 Ω and 0.97 pF between split tails). A scratch .noise run of rx_lim from 1 kHz to 1 GHz gave the amplifier and its bias 8.7 % of the line's noise power at ff_hot, 4.7 % added to the chain's input-referred sigma. That is inside the 5 % budget, but the offset loop's transconductor, which injects at the first stage's outputs, would have used up what was left.

## Cause

With split tails, each tail's noise and the degeneration resistor's reach the first stage's output differentially below the zero. The degeneration also cut the first stage's gain to 2.5, so the second stage's pair counted more at the input.

## Fix

The first stage is a plain pair with one tail at a gain of 3.4, and the degeneration moved to the second stage (164 Ω and 0.8 pF). The amplifier now adds 2.8 % at tt and at most 3.1 % (ss_cold, ss_hot and ff_hot), with the same bandwidth at ss_hot. The share is the sum of the device entries of limiting_amp and lim_bias in the .noise summary, as a part of the integrated output noise power.
