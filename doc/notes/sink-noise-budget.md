# Sink and loop noise against its budget

## What failed

The architecture budgets at most 3 pA/√Hz per input from the offset sinks, their mirrors, degeneration and gate filter. The noise bench on the extracted core gave 3.67 pA/√Hz at 100 MHz at ff_hot (sinks 3.00, loop 2.13) and 3.09 at ff_cold. The integrated noise row was met at every corner.

## Cause

With 2.4 kΩ of degeneration the sink noise is close to the resistor's own 4kT/R, about 3.1 pA/√Hz at 85 C and the low resistor corner, so the sinks alone use the whole budget. The loop's share at 100 MHz is replica and mirror noise that the sink-gate filter passes. Lower resistor noise needs more degeneration, and every volt across the sink resistor appears 1.2 times across the replica's twelve units, under the control copies that hang from vdd.

## Attempts

Each was run with `signoff sim` at one corner, after the buffer tail of the note on supply power had been reduced.

| attempt | change | sink + loop at ff_hot | smallest loop margin (dcshift) |
|---|---|---|---|
| 1 | gate filter capacitors 12 x 12 µm to 17 x 17 µm | 3.31 pA/√Hz (loop 1.42) | 82 mV at ss_cold, 101 mV at ss_hot |
| 2 | with 1, degeneration and the replicas' units at l = 13.8 (3.5 kΩ), schematic core | 2.75 pA/√Hz | 15 mV at ss_cold |
| 3 | with 1, l = 11.5 (2.9 kΩ) and the subtractor at 35 kΩ, extracted core | 2.99 pA/√Hz | 81 mV at ss_cold, 3.4 mV at ss_hot |

Attempt 3 met the budget and was first kept after runs at ss_cold and ff_hot. The whole sign-off run on commit c5e3747 then showed the control copy xm7 of the offset loop with 3.4 mV of saturation margin at ss_hot in the (20, 100) µA case, against the 50 mV rule. Its drain sits on the subtractor diode, which carries the largest control current there. Attempt 2 fails the same rule at ss_cold. The dcshift bench printed the margin in every run, but no row held it, so the row loop_margin (at least 50 mV at every corner) now does.

## Result

Attempt 1 is kept. The sink and loop noise at 100 MHz is 2.78 pA/√Hz at tt, 2.79 at ff_cold and 3.31 at ff_hot on the extracted core, so the budget is missed at ff_hot alone, by the sinks' own resistor noise (2.99 pA/√Hz), and signoff/pending lists it. The integrated noise row is met there with 0.295 µA against 0.6 µA. A 10 µA correction now settles within 0.1 µA 227 ns after test rises at ss_cold (a scratch deck with 55 and 45 µA on the inputs), with a tail time constant of about 47 ns, so the sequencer's 32-cycle wait of 320 ns is about seven time constants and leaves 0.014 µA at the first trial.
