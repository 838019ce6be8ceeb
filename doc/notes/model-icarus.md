# Model constructs that Icarus does not take

## What failed

The first model did not compile or ran wrong in Icarus 13: a case statement on a string compared a zero-width value and matched no parameter name, functions with inout arguments were refused, and the Gaussian source built on a 64-bit xorshift returned NaN. The first working version stepped 5500 times a second, so a PRBS15 record would have taken four minutes.

## Cause

Icarus supports neither a case on string values nor inout function arguments. The NaN was not isolated further. The generator converted a 53-bit value with $itor, which is meant for integers, and a negative or zero uniform sample before the logarithm would give it. The time went into the automatic tasks and the interpreted 64-bit arithmetic of the generator.

## Fix

The parameter names are matched in an if chain, the Gaussian samples come from $dist_normal in millionths of a sigma with one seed for the input noise and one for the comparator, the step task is static, and the noise sources are skipped while noise_scale is 0. The model now runs about 22000 steps a second with noise, and the PRBS15 record of 32833 bits takes about a minute.
