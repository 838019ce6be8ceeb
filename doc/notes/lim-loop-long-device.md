# Limiting-amplifier loop: a long device with no valid model at ss

## What failed

With the timer's current sink drawn as four nfet_01v8 devices of w = 0.42 µm and l = 20 µm in series, every operating point at ss_cold ended with NaN on every node, while tt ran.

## Cause

At the ss corner the kit's bin for this width and l from 8 to 20 µm gives a negative channel-length modulation parameter at l = 20 µm (BSIM4 reports Pclm = -0.0043 as fatal in a one-device deck), at -40 °C and at 27 °C alike.

## Fix

The sink is five devices of l = 16 µm in series, which ran at every corner.
