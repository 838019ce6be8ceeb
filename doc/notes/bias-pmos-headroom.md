# PMOS headroom in the bias block

## What failed

A DC sweep of sky130_fd_pr__pfet_01v8 at l = 1 µm and gm/ID near 8 shows about 1.2 V of source-gate voltage at tt, and the slow corner and the cold end raise it further. The constant-gm reference stacks this PMOS diode on the NMOS diode that sets vbn (about 0.83 V), which does not fit in 1.62 V. The PMOS copies that source ibin, ibota and ibdac had the same problem against the NMOS diodes of the blocks they feed.

## Cause

The standard 1.8 V PMOS of the kit has a threshold near 1 V, well above the NMOS threshold.

## Fix

Every PMOS mirror in bias uses sky130_fd_pr__pfet_01v8_lvt, which needs about 0.7 V at the same density. At ss_cold and ss_hot every mirror device in bias keeps more than 400 mV of V_DS beyond V_DSAT. The start-up pull-up stays a standard long PMOS, because it only has to be weak.
