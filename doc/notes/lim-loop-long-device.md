# Limiting-amplifier loop: no model for l = 20 µm at ss_cold

## What failed

With the timer's current sink drawn as four nfet_01v8 devices of l = 20 µm in series, every operating point at ss_cold ended with NaN on every node, while tt ran.

## Cause

The kit's combined models bin nfet_01v8 up to l = 20.2 µm. The ss corner shifts the effective length past the last bin, so the device has no model there.

## Fix

The sink is five devices of l = 16 µm in series, which ran at every corner.
