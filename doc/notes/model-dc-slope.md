# Model limit slope off by two

## What failed

The first run of scripts/model_params.py gave a small-signal slope of the test-mode DC transfer of 5053 Ω against 2523 Ω of transimpedance from the block .ac, and the tanh limiter was fitted with the doubled slope.

## Cause

The two slope points raise one photocurrent by 1 µA and lower the other by 1 µA, so i_d moves by 2 µA at each point and by 4 µA between them. The script divided by 2 µA.

## Fix

The slope is divided by 4 µA. At tt it is now 2526 Ω, within 0.2% of z_ohm, and vlim_v is 207 mV. tests/test_model_params.py holds the case, a tanh chain with a known slope and limit.
