# Offset loop: phase margin lost in the control switch

## What failed

At ss_cold the phase margin of the offset loop fell to 62 degrees with the control switch drawn as a minimum transmission gate of nfet_01v8 and pfet_01v8, 2 um wide. The other corners stayed near 88 degrees.

## Cause

The switch between the integrator node and the control gate is in series with the gates of the two control copies, a few picofarads. At ss_cold both halves of the gate are nearly off at the control level (about 0.9 V), so the switch resistance and the copies' gates form a pole near 1 MHz, within a decade of the crossover.

## Fix

Both switches on the control gate use a low-threshold PMOS (pfet_01v8_lvt, l = 0.35 um) beside the NMOS, each 20 um wide. The phase margin is 84 degrees or more at every corner (stab_offset run, see the offset loop results).
