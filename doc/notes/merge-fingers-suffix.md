# Finger merge stopped on a scaled perimeter

## What failed

With the planted buffer fault applied (the pair typed 1000 µm wide in the schematic and the layout), `make extract` stopped in scripts/merge_fingers.py with `not a number: 'ps=1.08616k'`.

## Cause

Magic writes an area or perimeter of 1000 or more with a SPICE scale suffix. The merge read every parameter with Python's float, which knows no suffix, so a wide device could not be merged and the fault run would have failed before its row was simulated.

## Fix

The merge reads the SPICE suffixes (f, p, n, u, m, k, meg, g, t) and still fails on any other text. tests/test_merge_fingers.py holds a case with kilo perimeters, whose merged sums are checked, and a value with an unknown suffix, which must fail.
