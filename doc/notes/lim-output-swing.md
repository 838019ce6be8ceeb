# Limited output swing at the low resistor corners

## What failed

With an output tail of 8.4 mA at every corner (172 fingers of the iref diode), a scratch transient of the amplifier alone behind 25 Ω, driven with ±10 mV, gave 376 mV peak-to-peak differential at ff_hot and 385 mV at ff_cold, against 400 mV into the 100 Ω line.

## Cause

The back termination is four 200 Ω units a side, and at the low resistor corner each side falls to about 40 Ω. The tail then sees about 22 Ω per side with the line, not 25 Ω, so 8 mA is not enough there.

## Fix

The output tail has 196 fingers, 9.5 mA at tt and 9.6 mA at ff_hot. A scratch transient of rx_lim with a 20 µA peak-to-peak square wave (1100 at 1.25 Gb/s) gives 415 mV at ff_hot, 436 mV at ff_cold and 473 to 502 mV at tt and the slow corners, with 20-80 % edges of 26 to 44 ps. To hold the power at tt within 50 mW, the pre-driver went from 3.1 to 2.5 mA with its load raised from 150 to 170 Ω, so its swing still steers the whole output tail.
