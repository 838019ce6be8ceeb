# Limiting-amplifier gain at ff_hot and bandwidth at ss_hot

## What failed

The first cut of limiting_amp had a first stage, three gain stages of 24 µm pairs at 1.35 mA into 530 Ω, the pre-driver and the output stage. lim_ac gave 39.8 dB and 1841 MHz at tt, but 35.8 dB at ff_hot against the 36 dB row, and the amplifier alone reached 1490 MHz at ss_hot against 1.5 GHz.

## Cause

The 24 µm pairs ran at 28 µA/µm at tt and 42 µA/µm at ff_hot, twice the density of the constant-gm reference device, so their transconductance did not follow the reference and gm·R fell by about 2.6 dB over three stages at ff_hot. The pre-driver and the output stage take fixed currents from iref and lost another 3 dB there, where the resistors are low and the devices hot. At ss_hot the four gain stages each had a pole near 3.5 GHz and the cascade rolled off before 1.5 GHz.

## Fix

Five gain stages of 28 µm pairs at 0.92 mA (16 µA/µm) into 470 Ω, closer to the reference's density, so the gain spread between ss_hot and ff_hot fell from 4.6 dB to 2.5 dB. The second stage has split tails with 164 Ω and 0.8 pF between its sources, a zero near 1.2 GHz that lifts the cascade's high end with less than 0.1 dB of peaking. With `signoff sim signoff/pyrtia.toml lim_ac --corner C` the gain is 43.9 dB at ff_hot and the amplifier alone 1811 MHz at ss_hot. The longer constant-gm reference of doc/notes/lim-gain-mismatch.md later gave the tails 0.89 mA at tt and lowered the gain at ff_hot to 41.2 dB.
