# Offset loop: sink replicas dominate the sink mismatch

## What failed

With the sink replicas drawn as scaled copies of a sink finger (nfet_01v8, w = 1 um, l = 0.5 um, 24 kohm), a 30-sample run at tt gave a sigma of 2.8 uA for the difference of the two sink currents in test mode, against 2.5 uA for the whole open-loop offset budget.

## Cause

A 0.5 um2 device has about 4.7 mV of threshold mismatch, and with the degeneration it turns into 1.3% of the replica current, which the 1:10 sink mirror carries to each input as 1.3 uA.

## Fix

Each replica is an nfet_01v8 of w = 4 um, l = 2 um (8 um2) with twelve of the sink's own resistors in series (res_high_po_1p41, l = 9.2 um). The sink current stays at 10.2 to 10.4 times the replica current at every corner, and the difference of the sink currents has a sigma of 1.4 uA at tt. Because both replicas share the same geometry, a shift of their gate voltage against the sinks moves the sink bias of both inputs together and adds no differential error.
