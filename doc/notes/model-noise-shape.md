# Model noise shape

## What failed

The first noise fit described the input-referred density as white plus an f-squared term, fitted from 10 MHz to 1 GHz. At tt it returned a negative white level, and the model's noise parameters came out as 2.6·10⁻²⁹ A/√Hz and a corner of 1.5 nHz.

## Cause

On the transistor chain the input-referred density falls from 16 pA/√Hz at 10 MHz to 7.5 pA/√Hz at 300 MHz before it rises again to 9.3 pA/√Hz at 1 GHz. About 15% of the noise power to 1 GHz lies below 10 MHz, where the sinks, the loop and the flicker noise of the devices dominate. A white and an f-squared term cannot follow a density that falls.

## Fix

The fit now has a third term, S0·fk/f, and runs from 1 MHz to 1 GHz. The model makes the 1/f part from four first-order filtered sources, one a decade from 100 kHz to 100 MHz. At tt the fit follows the transistor density within 10% from 1 MHz to 1 GHz. Its columns are scaled to 1 GHz before the least-squares solve, since f-squared and 1/f differ by 27 decades at the band ends.
