# Comparator decided against its input

## What failed

The first comparator had an input pair of W = 5 µm, L = 2 µm, a latch at L = 0.5 µm and a NAND SR latch driven straight from the StrongARM outputs op and on. At tt with the inputs at vdd − 0.2 V it gave q = 1 for both +2 mV and −2 mV, and still gave q = 1 at −20 mV. The drains of the input pair also rose to 2.7 V, 0.9 V above vdd, each time the tail switched on.

## Cause

The SR latch loaded op and on unequally. The NAND whose output was about to change presented its Miller capacitance to one StrongARM output, while the NAND holding its state presented a plain gate. With a slow latch (long channels) op and on fell together for about a nanosecond, and the heavier node lost the race whatever the input sign. The comparator therefore repeated its previous decision.

The overshoot came from the channel charge of the long input devices. When the tail pulled the common source down, part of that charge was drawn from the small drain nodes and pushed them above the supply.

## Fix

The StrongARM outputs now drive a pair of equal inverters, and the SR latch sits behind them, so op and on see the same load in every state. The latch devices are at L = 0.15 µm for fast regeneration. The input pair is now W = 80 µm at L = 0.25 µm in 16 fingers, and its drains rise only about 0.1 V above vdd at tt and ff_cold. A third input on the SR latch, driven by the inverted test signal, holds q low in receive mode so the operating point never settles in a metastable latch.
