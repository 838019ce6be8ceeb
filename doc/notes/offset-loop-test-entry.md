# Offset loop: slow sink settling when test mode is entered

## What failed

With a 10 uA correction in place, raising test took 185 ns at tt and 215 ns at ss_cold for the difference of the sink currents to settle within 0.1 uA, while the small-signal time constant of the sink gate filter was 10 ns.

## Cause

The control and reference copies were 1200 um wide. Their drain capacitance, about 0.5 pF each, loads the replica and subtractor nodes, whose impedance is near 30 kohm. The snkp path passes through two such nodes and the gate filter in cascade.

## Fix

The OTA mirror device was halved to w = 20 um, l = 1.25 um, so each copy is 600 um wide, and the filter capacitor is 12 um x 12 um. A 10 uA correction now settles within 0.1 uA in 125 ns at tt, 146 ns at ss_cold and 165 ns at ss_hot after test rises.
