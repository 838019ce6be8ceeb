# Offset loop: systematic open-loop offset from the subtractor

## What failed

In test mode, with no mismatch, the two sinks differed by 0.78 uA at tt, which reads as 0.78 uA of open-loop offset before any mismatch is drawn.

## Cause

The snkn replica takes I_ctl straight from one control copy, while the snkp replica receives 2 I_ref less a second I_ctl that passes through the NMOS subtractor. The subtractor diode sat 70 mV below the replica, so the two control copies worked at different drain voltages and their currents differed by 0.7%.

## Fix

The subtractor degeneration was raised from 24 kohm to 30 kohm (res_high_po_1p41, l = 128 um), which puts the subtractor diode within 15 mV of the replica at every corner. The residual difference is 0.2 uA.
