# Overload eye closing on long runs

## What failed

The overload sweep (doc/overload.md) keeps the horizontal eye at 0.80 UI or more up to 1400 µA at ss_cold and 0.89 UI up to 1600 µA at ff_hot, and then closes it completely at the next step, 1600 µA at ss_cold (31 bit errors of 127) and 1800 µA at ff_hot (32 errors). The vertical opening in millivolts stays near 170 to 180 mV at ss_cold up to 1200 µA, so the eye does not shrink gradually as a limiter's would.

## Cause

At X µA peak-to-peak each photodiode carries X/2 on average, and all of it must leave the input through RF into the stage output, where the pair's branch current of 0.7 mA and the sink's 0.1 mA are all that can take it. Once the mean photocurrent of an input passes about 0.8 mA, the load resistors carry no current, the stage outputs sit at vdd and the input stage has no gain left. A scratch run of the overload bench at 1600 µA and ss_cold, on the circuits of commit e677aba with the inputs, the stage outputs and the sink gates saved, shows o1p and o1n between 1.49 and 1.79 V against a 1.62 V supply, and the inputs driven to 2.7 V on average by the bench's ideal photocurrent sources. The 10 MHz transimpedance at that operating point is 245 Ω instead of about 2.2 kΩ. The sink gates stay at 1.12 V, so the offset loop is not the cause. The errors fall on the third or a later bit of a run of equal bits because the stage leaves its working range only when one input has carried its full current for a few bit times.

## Fix

None in the circuit. The inputs stand above the supply well before the eye closes, beyond the rating of the 1.8 V devices on them and the compliance of a photodiode biased from vdd, so the sweep's edge describes the bench more than the part. The datasheet gives the overload as at least 400 µA (+0.3 dBm), the amplitude of the stretch row on the horizontal eye, which is met with margin at every corner.
