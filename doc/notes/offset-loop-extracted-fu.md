# Offset loop crossover on the extracted loop

## What was seen

With the offset loop taken from its merged extraction, the stab bench at tt gives f_u = 146.5 kHz and 83.8 degrees of phase margin, against 163.7 kHz and 85.5 degrees with the schematic loop (signoff sim of stab on signoff/pyrtia.toml, with and without --schematic, extracted core in both). The DC loop gain is 45.8 dB in both. The row offset_loop_fu holds (50 to 500 kHz), and loop_phase_margin of signoff/offset_loop.toml gives 81.8 to 84.6 degrees over the five corners, with f_u from 102.8 kHz (ss_hot) to 260.6 kHz (ff_cold).

## Cause

About half of the drop is wiring capacitance that the integrator sees. Magic's extraction puts 673 fF between int and vdd, most of it metal4-to-metal3 overlap under the integrator's own top plates: a lone 28 um cap_mim_m3_1 unit extracted by itself carries 69.0 fF from top to bottom plate beside its 1.57 pF device, which is Magic's metal4-to-metal3 area coefficient (0.084 fF/um2) over the plate. The capm plate lies between the two metals, so this term is probably counted twice, and the extracted integrator reads about 5% larger than it is. The rest was not split further. The next largest wiring loads are on the control gates (ctl, 286 fF) and on vref (511 fF).

## Fix

None is needed for the rows. The extracted figures are the lower ones, so they are the conservative side at ss_hot, where f_u is lowest.
