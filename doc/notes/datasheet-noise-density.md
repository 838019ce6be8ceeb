# Noise density curve with a single point

## What failed

The datasheet's noise plot needs the output noise density of the noise bench over 1 kHz to 1 GHz. A wrdata of onoise_spectrum from the bench's first .noise wrote one line, at 1 kHz, instead of 301.

## Cause

That .noise is run with a per-device summary (the last argument, points per summary), which the noise split needs. With a summary, ngspice keeps a single point in the spectrum plot (noise1), so every density vector there is one long.

## Fix

The bench runs a third .noise over the same range without the summary after everything it prints, selects its spectrum plot with `setplot previous` (ngspice leaves the integrated plot current), and writes noise_density.dat from it. The figures the bench prints, and those of its post script, are unchanged at every corner (compared line by line with the sign-off run of commit e9a2481).
