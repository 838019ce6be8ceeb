# Offset loop: control copies leave saturation at ss_hot

## What failed

With 0.1 V of degeneration on the OTA mirror and on the control and reference copies, the dcshift bench at ss_hot reported a margin of 16 mV (V_DS - V_DSAT) on the control copy that feeds the subtractor, in the case with 20 uA on inp and 100 uA on inn.

## Cause

In that case the control copies carry 14 uA. The sink replica then sits at 1.36 V, because its 29 kohm of degeneration is on the high resistor corner, while the copy's source is 0.17 V below the 1.62 V supply. Less than 0.1 V is left across the copy.

## Fix

The degeneration drop was lowered to 70 mV (15 units of res_high_po_0p69, l = 28 um, on each mirror device, two in parallel on each copy). To hold the loop crossover and the OTA offset, the OTA branch current went from 0.4 uA to 0.33 uA (30 bias units from ibota) and the copies became 30 times the mirror device. The smallest margin at ss_hot is now 86 mV.
