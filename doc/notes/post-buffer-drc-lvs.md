# Drawn post-amplifier and buffer, DRC and LVS runs

## What failed

| block | check | finding |
|---|---|---|
| tia_post | LVS | the right pair part of xm1 and its load formed a net of their own, apart from outn |
| tia_buffer | LVS | every second finger of the pair had a gate net of its own |
| tia_buffer | LVS | inp and vss shorted |
| tia_buffer | DRC, LU.2 | the pair's n-diffusion lay more than 15 µm from any substrate tap |

## Cause

In a trial of tia_post the outn line was moved to metal4, joined to the metal3 risers by via3 rectangles 0.2 µm tall. Magic draws a contact layer as the cut with its enclosure, so a via3 under 0.32 µm gets no cut in the GDS and the line touched neither riser. At l = 0.15 µm the generator alternates the gate contacts between the top and bottom ends of the fingers, so with the top contacts left off (topc 0) half the fingers had no contact at all. Once both gate bars were drawn and joined by a metal1 link on the left of each part, the link of the outer xm1 part overlapped the metal1 that ties the pair dummy to vss. The buffer's pair sits between the tail row and the termination columns, 18 µm above the bottom tap and 23 µm from the ring's sides.

## Fix

Every via is drawn at least 0.4 µm on a side, and the outn line of tia_post stayed on metal2, since metal4 raised outn from 14.5 to 15.0 fF. The buffer's pair keeps the gate contacts at both ends, with both gate bars joined by a link on the left of each part, and the pair dummies stand 0.6 µm further out. A tap strip runs over the pair's top edge between the two termination columns and joins the pair dummies, which are tied to the ring. Both layouts are clean in the kit's KLayout deck and in Magic's full rules and match in netgen.
