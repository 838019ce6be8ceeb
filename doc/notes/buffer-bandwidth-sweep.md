# Sweep of the buffer bandwidth bench

## What failed

The first buffer_ac deck swept to 20 GHz, as the other ac benches do, and its measure of the -3 dB frequency found no crossing at any corner.

## Cause

The row takes the buffer's gain from o2 to the line, which holds the output pole alone: 25 Ω a side against the output wiring and drain capacitance, near 100 GHz. The input capacitance of the buffer loads o2 and so appears in post_stage_bandwidth, not in this row. Above the pole the gain flattens at 4 to 4.5 dB below its low-frequency value, where the gate-drain capacitance carries the input straight to the output.

## Fix

The deck sweeps to 1 THz. The sign-off run gives 101 to 526 GHz over the five corners. The figure only shows that the buffer adds no pole near the chain's band, and it sits where the flattened gain lies about 1 dB below the -3 dB edge, so its value moves widely between corners.
