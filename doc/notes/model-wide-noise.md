# Model noise above 1 GHz

## What failed

With the noise shape fitted from 1 MHz to 1 GHz, the model's PRBS15 record at the sensitivity amplitude had a level spread of 0.50 µA referred to the input at tt, twice the 0.242 µA of sigma_ua. Its Q was 2.89, with 67 errors in 32769 bits.

## Cause

The shape was fitted to the density referred to the input through the transistor chain's own |Z(f)|. That density rises between 300 MHz and 1 GHz because the chain's response starts to fall there, so the fit placed fc at 950 MHz. Behind the model's two poles, which fall more slowly than the chain, the f-squared part then kept rising up to the 25 GHz of the model's step rate.

A transistor .noise of the chain to 20 GHz shows what the chain gives. At tt its output density falls from 13.6 nV/√Hz at 1 GHz to 1.6 nV/√Hz at 10 GHz and 1.1 nV/√Hz at 20 GHz, roughly as 1/f, because the post-amplifier and the buffer add their own noise behind the first stage's roll-off. Referred to the input through |Z(10 MHz)| it integrates to 0.242 µA up to 1 GHz and 0.336 µA up to 20 GHz, so 48% of the noise power lies above 1 GHz. To give that output density the model's input needs 32 pA/√Hz at 10 GHz, while fc of 950 MHz gave it about 72 pA/√Hz.

## Fix

The shape is now fitted to the density that the model's input must carry so that its output follows the transistor output density. That is the transistor output density over |Z(10 MHz)|, divided by the model's own stepped poles and high-pass, fitted in relative terms from 1 MHz to 20 GHz. The f-squared column is the density of the model's differenced samples, sin²(πfT)/(πT·fc)² with T = 20 ps, which is 0.57 of (f/fc)² at 20 GHz. S0 is scaled so that the model's output integrates from 1 kHz to 20 GHz to the transistor's noise_wide_a_rms.

A roll-off pole on the f-squared part was tried first. Its best place at tt was the top of the search range (50 GHz), because the density the model's input needs keeps rising about as f² up to 20 GHz, so the pole was left out.

At tt the fit gives fc of 2.33 GHz, fk of 27 MHz and S0 of 7.5 pA/√Hz. The model's output then integrates to 0.241 µA up to 1 GHz and 0.339 µA up to its step rate, and the record's spread is 0.340 µA against 0.336 µA from transistors. The model's output density lies within 20.4% of the transistor's from 1 MHz to 20 GHz. The largest deviations are +20.4% near 18 MHz, where the four flicker sources ripple about 1/f and the loop's own noise adds, −10% at 1 GHz, where the chain's response has a shoulder that two real poles cannot make, and +15% near 8 GHz.
