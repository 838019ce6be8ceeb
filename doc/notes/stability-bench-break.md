# Offset loop stability measured on one side

## What failed

The first offset-loop stability deck injected only at the OTA's outp input. Merged into the stab bench with the ratio's forward and return sides exchanged, it printed a low-frequency loop gain of -46.9 dB and found no crossover.

## Cause

The OTA senses both outputs, so a break at outp alone leaves the outn path of the loop closed. The exchanged ratio then inverted the return ratio.

## Fix

The stab bench breaks both OTA inputs with a differential voltage and current injection, as it does at the input stage, and takes the voltage ratio from the chain side over the OTA side. At tt it gives 176 kHz and 86.3 degrees, with 46.9 dB of loop gain at 1 Hz.
