# Sequencer idle in the chain bench

## What failed

The first chain bench ran an .ac at 10 MHz for the transimpedance and then the transient. The sequencer never left reset, and the log showed `mismatched XSPICE/co-simulator input counts: 9/0` with `This VVP simulation has already run and can not be reused`.

## Cause

Icarus runs once in an ngspice process. The .ac started the co-simulation, and the transient that followed found no ports on the spent simulation.

## Fix

Every deck that includes benches/sequencer.inc runs the transient as its only analysis. The chain bench therefore counts bit errors at the centre of the eye without the ideal swing, and the vertical eye comes from the eye bench, which has no co-simulation.
