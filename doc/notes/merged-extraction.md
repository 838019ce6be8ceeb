# Run time of the receiver benches on the extracted core

## What failed

With tia_input taken from Magic's flat extraction, the whole sign-off run took 51 minutes on 8 cores against the 30 minutes that CI aims at. The extraction holds 130 devices where the schematic has 11: every finger of the pair, tail, diode and sinks is its own device, and 22 dummies (16 transistors and 6 resistors with every terminal on vss) are devices too. The co-simulated benches took three to four times their CPU time on the schematic core (chain at tt about 16 minutes).

## Cause

ngspice evaluates every finger as a separate BSIM4 instance at every time step. The fingers of one device share all four nets, so they add no node and no information to a capacitance-only extraction, only model evaluations.

## Fix

`make extract` runs `signoff extract` on the core and then scripts/merge_fingers.py, which joins fingers with the same gate, bulk, model, length and drain and source nets (in either orientation) into one device whose width, areas, perimeters and finger count are their sums, and drops the devices whose terminals are all one net. Every wiring capacitor is kept. signoff/pyrtia.toml names the result as the core's extraction (`extracted`), so signoff matches it against the schematic before it is simulated. signoff/tia_input.toml still checks and simulates Magic's own netlist.

The merged core has 12 devices. On the same layout at tt, the ac bench gives 66.409 dBΩ and 1002.7 MHz against 66.409 dBΩ and 1003.1 MHz from Magic's netlist, and the chain bench takes 6.6 minutes instead of about 16, with the same result (no bit error, self-test code 7 and pass).

The kit draws a device's threshold mismatch with a sigma proportional to 1/sqrt(l·w·mult), where w is the total width of all fingers. Ten fingers drawn independently and one device of the summed width therefore have the same distribution of their combined offset, but a merged device takes one draw where the fingers took one each, so the fixed-seed samples differ. At ff_hot the open-loop offset sigma came out at 2.29 µA on the merged core against 2.40 µA on Magic's netlist, and the loop-active offset at 5.30 mV against 4.80 mV (3 sigma of 30 samples each), both inside their limits.
