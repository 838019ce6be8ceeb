# Drawn offset loop, first DRC runs

## What failed

The kit's generator would not draw the integrator (84 by 84 um) or the vref capacitor (40 by 40 um): it clamps a cap_mim_m3_1 side to 30 um. The first GDS from layout/offset_loop.tcl then matched the schematic in netgen but failed DRC.

| check | finding | place |
|---|---|---|
| Magic via.5a - via.4a, KLayout via.5a | metal1 overlap of via1 too small in both directions | every stub end on a channel track |
| met1.2 | 0.05 um between a gate stub and the gate contact pads beside it | dummies of the copy row, which have two fingers |
| LU.3 | p diffusion more than 15 um from an n tap | middle of the 20 um fingers of the copy row |
| LU.2 | n diffusion more than 15 um from a p tap | replica row, once the sink gate capacitors were moved beside it |

## Cause

Each stub was 0.23 um of metal1 under a 0.26 um via, so the metal beyond the via in the stub's direction was narrower than the via and did not count as overlap. In a cell with an even finger count the gate stub rises at the cell's centre, between two gate pads, and the gate bar stopped 0.04 um below the pads' top edge. The copy row's only n taps lay beyond its two channels of tracks, 19 um from the middle of the fingers. The replica row has 13 tracks below it and the 18 um capacitors above it, so its substrate taps were as far away.

## Fix

The integrator is drawn as nine 28 um squares and the vref capacitor as four 20 um squares, and the schematic holds the same units, so the capacitance is unchanged. Each via on a stub sits on a 0.26 by 0.4 um metal1 pad. The gate bar covers the gate pads up to 0.445 um above the diffusion. Every transistor row has a tap in local interconnect 0.6 um below its diffusion and one above its tallest cell. The stubs cross them in metal1, and each tap gets metal1 and a via stack only at its supply column. The layout is then clean in the kit's KLayout deck and in Magic's full rules and matches in netgen (`signoff run signoff/offset_loop.toml`).
