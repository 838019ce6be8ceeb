# Sink and loop noise against its budget

## What failed

The architecture budgets at most 3 pA/√Hz per input from the offset sinks, their mirrors, degeneration and gate filter. The noise bench on the extracted core gave 3.67 pA/√Hz at 100 MHz at ff_hot (sinks 3.00, loop 2.13) and 3.09 at ff_cold. The integrated noise row was met at every corner.

## Cause

With 2.4 kΩ of degeneration the sink noise is close to the resistor's own 4kT/R, about 3.1 pA/√Hz at 85 C and the low resistor corner, so the sinks alone used the whole budget. The loop's share at 100 MHz is replica and mirror noise that the sink-gate filter (9 ns at ss_cold) passes.

## Attempts

Each was run with `signoff sim` at one corner, on the branch that already carries the smaller buffer tail of the note on supply power.

| attempt | change | sink + loop at ff_hot | loop margin at ss_cold (dcshift) |
|---|---|---|---|
| 1 | gate filter capacitors 12 x 12 µm to 17 x 17 µm | 3.31 pA/√Hz (loop 1.42) | 82 mV |
| 2 | with 1, degeneration and the replicas' units at l = 13.8 (3.5 kΩ), schematic core | 2.75 pA/√Hz | 15 mV, below the 50 mV rule |
| 3 | with 1, l = 11.5 (2.9 kΩ), extracted core | 2.99 pA/√Hz | 81 mV |

Attempt 2 meets the budget but takes the replica's diode voltage so high that the control copies above it lose their saturation in the (20, 100) µA case at 1.62 V. Attempt 3 is kept.

## Fix

The sink degeneration and each of the 24 replica units are drawn at l = 11.5 µm, in spice/tia_input.sp, the layout script and spice/offset_loop.sp, so the 1:10 ratio holds. The gate filter capacitors are 17 x 17 µm. On the extracted core the sinks and loop give 2.99 pA/√Hz at ff_hot, 2.52 at ff_cold and 2.51 at tt. The offset loop's unity-gain frequency at ss_hot falls from 141 to 113 kHz, and acquisition from power-up at ss_cold takes 42.6 µs instead of 38.5 µs (limit 50 µs). With a 10 µA correction in place, the difference of the sink currents settles within 0.1 µA 267 ns after test rises at ss_cold (a scratch deck with 55 and 45 µA on the inputs). Its tail has a time constant of about 55 ns, so the sequencer's 32-cycle wait of 320 ns is six time constants rather than eight, and 0.04 µA (0.02 LSB) of the step is left at the first trial.
