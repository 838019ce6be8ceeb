# Limiting-amplifier acquisition: solver steps on the line

## What failed

At ss_cold the line settled 9.97 µs after 5 µs of test mode with a 100 ns maximum step and 5.87 µs with a 40 ns step. Between 90 and 97 µs the line jumped by 15 to 20 mV every microsecond or so, while bp/bn and the low-pass moved smoothly.

## Cause

ngspice's default relative tolerance of 1e-3 lets each node of the amplifier settle anywhere within about a millivolt of its solution. The line carries the amplifier's input about 200 times over, so an error of 0.1 mV inside the amplifier shows as a 20 mV step, the width of the band.

## Fix

The acquisition deck sets reltol to 1e-5. The line is then smooth, and ss_cold gives 45.99 µs from power-up and 6.68 µs after 5 µs of test mode with either step. The offset deck's operating points gave the same residuals to six digits at reltol 1e-6, so it keeps the default.
