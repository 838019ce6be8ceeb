# Wiring on the outputs of the drawn buffer

## What failed

The first layout of tia_buffer that matched in netgen carried 55.6 fF of extracted wiring on outp and 51.1 fF on outn against the 40 fF budget of each output.

## Cause

The pair halves used the generator's metal1 on the whole length of every stripe, which put 18 fF from each output to tail through the stripes alone. The outp column's strap covered its bottom dummy resistor, which is vss, and the vdd junctions of each column reached their strap on metal2 directly under the output strap on metal3.

## Fix

| step | outp | outn |
|---|---|---|
| first match | 55.6 fF | 51.1 fF |
| contacts and metal1 on half of each stripe (sources at the bottom, drains at the top) | 45.8 fF | 41.2 fF |
| columns moved down one resistor, so each bottom dummy lies beside the pair, and vdd junctions on metal1 | 38.5 fF | 35.8 fF |
| tap strip over the pair (doc/notes/post-buffer-drc-lvs.md) | 40.1 fF | 36.0 fF |
| buses 4 µm tall between the two risers of their output, where they carry half the tail | 38.3 fF | 35.0 fF |

Figures are summed per net from build/extracted/tia_buffer.spice, written by `signoff extract` at each step. On outp the final 38.3 fF is 13.4 fF to vss, 8.3 fF to tail, 8.0 fF to vdd, 5.8 fF to outn and 2.9 fF to the inputs. Every strap that carries the whole ff_hot tail of 7.8 mA stays 8 µm wide: the vss strap (4 µm of metal1 under 4 µm of metal2), the tail strap (4 µm of metal2 under 4 µm of metal3), the output buses beyond the risers, the column straps and the vdd straps and bus. Each pair part carries half a side and has 4 µm risers. The uncontacted half of each stripe adds li resistance in series with each finger, which a capacitance-only extraction does not show.
