# Offset loop: vref noise near the loop crossover

## What failed

In an early noise run, with the vref node loaded only by the reference copies' gates, the NMOS source that sets the vref current was the largest single contributor from the offset loop. It gave 67 nA of the integrated output noise referred to the input, with a density near 60 pA/rtHz around 100 kHz.

## Cause

The vref branch carries well under a microampere, and its current noise reaches the snkp sink multiplied by the reference copies and the sink mirror, several hundred times in all. Between the vref pole and the gate filter nothing suppresses it, and the loop gain is small near the crossover.

## Fix

A 3.2 pF MIM capacitor from vref to vdd moves the vref pole below the crossover, where the loop still suppresses the noise, and the bias units were drawn at l = 8 um for lower flicker noise. The loop devices now add about 100 nA to the integrated input-referred noise at tt.
