# Limiting-amplifier loop: wind-up while the front loop slews

## What failed

A behavioural model of the amplifier's loop (gain 98, limit ±0.2 V at the line, linear to about 2 mV at its input) driven by the buffer's output from the receiver's power-up at ss_cold gave the line within 20 mV of its final value after 55 to 69 µs for loop gains of 8 to 25 and high-pass corners of 40 to 100 kHz, against 50 µs. Only a loop gain near 2, too little for the residual offset, came close. After test mode it took 10 to 17 µs.

## Cause

At ss_cold the front loop holds bp/bn at +88 mV for 12 µs and at -89 mV for another 25 µs before it settles at 44 µs. The amplifier's output sits at its limit all that time, so its low-pass charges to the pre-driver's full swing, and it must then slew back at its own RC rate. That takes about 0.7 RC, and RC is the loop gain times the 2 µs or so that a corner below 100 kHz allows.

## Fix

A start timer bypasses 26 of the 27 resistor units of each side of the low-pass for the first 70 µs after power-up and after test mode, so the loop unwinds 27 times faster while the front loop is still settling. The timer is a capacitor to vdd discharged by a small copy of vbo and reset by test. In steady state the full resistor sets a corner of 32 to 58 kHz over the corners with no mismatch. With it the line settles at ss_cold 1.7 µs after the front loop does (46.0 µs against 44.3 µs), and the change to the slow low-pass at about 70 µs stays well inside the 20 mV band.
