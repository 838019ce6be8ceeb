# Model bench exit on its own checks

## What failed

The first full sign-off run with the model bench failed its fault check. The planted fault draws the buffer pair ten times too wide, which must take the model's bandwidth below 600 MHz and fail the row model_bandwidth. Instead every run of the model bench under the fault gave no value at all, and signoff reported that no item of model_bandwidth went from pass to fail.

## Cause

The bench exited with status 1 whenever its record's noise lay more than 10% from the transistor noise to 20 GHz. Under the fault the chain is so slow that the model's noise fit misses by 44% at tt, and signoff discards every figure of a command that exits non-zero, the bandwidth among them.

## Fix

The bench prints every figure and exits 0 unless a simulation or a measure fails. The two checks of the record became rows, model_noise and model_record_check, so a miss of either fails its own row and the bandwidth is still judged.
