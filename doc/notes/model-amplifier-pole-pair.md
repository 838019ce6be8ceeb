# The model's amplifier as a pole pair

## What failed

The model's limiting amplifier first took two real poles, fitted to its response as the chain's are, from its −3 dB frequency and its ratio of the −10 dB to the −3 dB frequency. With the amplifier of six stages and capacitive degeneration in its second stage, `signoff sim signoff/pyrtia.toml model --corner tt -j 1` gave the limiting-amplifier version a model bandwidth of 863 MHz against 914 MHz on transistors, an error of 5.6 % (row model_lim_bw).

## Cause

The amplifier is flat to about 700 MHz (−0.15 dB at 760 MHz) and then falls faster than any number of equal real poles: its −10 dB frequency is 1.78 times its −3 dB frequency of 2.08 GHz at tt, against 2.29 for two equal poles and 1.82 for many. Two equal real poles at its −3 dB frequency lose 0.65 dB at 900 MHz where the amplifier loses 0.25 dB, so they cut the version's bandwidth.

## Fix

The amplifier is a pole pair with a quality of its own, fitted to the same two points (f0 2.16 GHz and Q 0.68 at tt), which stays within 0.05 dB of the amplifier up to 900 MHz. rx_model.sv steps the pair exactly for an input held over the step, so two real poles remain the case Q ≤ 0.5. The same command then gave 930 against 914 MHz, an error of 1.7 %.
