# Sink degeneration length

## What failed

The planned offset sink in tia_input had a 2.4 kΩ degeneration resistor at about l = 7.5 µm on sky130_fd_pr__res_high_po_1p41. A simulation of that resistor at tt and 27 C gives 2.0 kΩ. A sink drawn at that length would no longer match the offset loop's 1:10 replica (24 kΩ at 10 µA), and the 100 µA sink bias would come out about 14% high.

## Cause

The 1.41 µm resistor has about 230 Ω per µm of body plus about 280 Ω of heads. The length had been estimated from the body alone.

## Fix

The sink resistor is drawn at l = 9.2 µm, which gives 2.40 kΩ at tt. The replicas in the offset loop use the same resistor unit in series (twelve units on an nfet_01v8 of w = 4 and l = 2), so the heads scale with the body. The sink-to-replica ratio stays between 10.2 and 10.4 at every corner.
