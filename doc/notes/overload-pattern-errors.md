# Overload eye closing on long runs

## What failed

The overload sweep (doc/overload.md) keeps the horizontal eye at 0.83 UI or more up to 1200 uA at ss_cold and up to 1600 uA at ff_hot, and then closes it completely at the next step, 1600 uA at ss_cold (31 bit errors of 127) and 2000 uA at ff_hot (63 errors). The vertical opening in millivolts stays near 260 to 280 mV at ss_cold until it closes, so the eye does not shrink gradually as a limiter's would.

## Cause

Not traced yet. The errors of the 1600 uA run at ss_cold all fall on the third or a later bit of a run of equal bits, and none on the first bit after an edge. Along a run of zeros the output goes from −149 mV through zero to about +110 mV within three bits, so the receiver's response to a large step reverses after about 1.5 ns. The input nodes, the stage outputs and the offset loop's sink gates were not saved in these runs, so the stage that gives way is not known.

## Fix

None yet. The datasheet states the overload as the sweep finds it, 1200 uA (+5.1 dBm) at ss_cold and 1600 uA (+6.4 dBm) at ff_hot. The stretch row on the horizontal eye at 400 uA is met with margin at both corners. A sweep step of 200 uA between 1200 and 1600 uA, with v(inp), v(inn), v(x1.o1p) and v(x1.o1n) saved, would place the edge and name the stage.
