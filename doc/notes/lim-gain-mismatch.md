# Limiting-amplifier gain over mismatch

## What failed

With schematic mismatch, the limiting amplifier's gain and the high-pass corner of its offset loop moved far more than over the corners. Over 30 samples at tt, vbg had a sigma of 11.9 mV and the amplifier's 10 MHz gain in lim_offset ran from 89 to 388. In the receiver (lim_ac) the gain ran from 36.4 to 50.3 dB at tt and from 36.9 to 46.5 dB at ff_hot, against the 36 dB row. The high-pass corner ran from 7.9 to 75 kHz at ss_cold and from 31 to 136 kHz at ff_cold, so samples left the 10 to 100 kHz window at both ends.

## Cause

The tails of the first stage, the five gain stages and the loop's transconductor all copy xmc1 of lim_bias, so the reference's own mismatch moves all of them together, and the gain goes with about the cube of the tail current over six stages. xmc1 was 3.6 µm by 0.3 µm. Its threshold against xmc2 adds directly to the 95 mV on the reference resistor, where a millivolt moved the current by 1.3 %, and its threshold against each tail adds to the copy. The tail current had a sigma of 11.5 % (the drop on a third-stage load), and the loop's corner follows the gain from s1 to the pre-driver.

## Fix

The reference device and every tail are now units of 14.4 µm by 1.2 µm (two fingers of 7.2 µm), the same W/L as before at four times the length, so the copy stays at the reference's own density and length over the corners at sixteen times the area. xmc2 is sixteen units (ratio 1:16), which puts 139 mV on a 3 kΩ resistor at tt and lowers the current's sensitivity to xmc1 against xmc2. The PMOS mirror is 80 µm by 2 µm a side, since 1 % in its ratio moves the tails by 1.7 %. The tails keep their unit counts (24, 10 and 10, 19 each, and 3 for xlgt), and the reference current is 47 µA at tt against 50 µA before, so no power is added. vbg now has a sigma of 2.2 mV and a tail 2.5 %. The 140 units take about 2400 µm² of gate against 140 µm² before.

In a scratch comparison of 30 samples at ff_cold, the loop gain's sigma was 3.18 dB with the former sizes, 1.30 dB with the length alone raised to 1.2 µm, 1.00 dB with the longer mirror added, and 0.73 dB with the 1:16 ratio as well, as built. Wider units at the same length (28.8 µm) gave about 0.5 dB for twice the area, and narrower ones (7.2 µm) about 0.85 dB.

The new reference gives a gain-stage tail 4 % less current than before at tt and 10 % less at ff_hot (1.26 against 1.39 mA), so the gain at ff_hot falls from 43.7 to 41.2 dB and the loop gain there from 28.1 to 25.5 dB. The residual offset at ff_hot rises with it, from 0.254 to 0.316 mV at 3σ.

## Figures

Each figure comes from `signoff sim signoff/pyrtia.toml BENCH --corner C -j 2`, with `--samples 30` for the ranges, one bench at one corner at a time, before on the netlists of 1c48a7a and after on this design. The ranges are the least and greatest of 30 samples.

| figure | corner | before | after |
|---|---|---|---|
| lim_ac gain_db, nominal | tt | 46.2 | 45.0 |
| | ss_cold | 44.9 | 46.1 |
| | ss_hot | 46.3 | 46.1 |
| | ff_cold | 48.1 | 46.1 |
| | ff_hot | 43.7 | 41.2 |
| lim_ac gain_db, 30 samples | tt | 36.4 to 50.3 | 43.5 to 45.8 |
| | ff_hot | 36.9 to 46.5 | 40.1 to 41.8 |
| lim_stab hp_khz, nominal | tt | 45.4 | 39.1 |
| | ss_cold | 28.4 | 32.1 |
| | ss_hot | 34.8 | 34.0 |
| | ff_cold | 73.2 | 58.1 |
| | ff_hot | 51.1 | 38.4 |
| lim_stab hp_khz, 30 samples | tt | 20.1 to 84.4 | 30.9 to 45.0 |
| | ss_cold | 7.9 to 75.2 | 22.0 to 38.9 |
| | ss_hot | 15.5 to 64.7 | 26.8 to 39.2 |
| | ff_cold | 31.2 to 136 | 45.5 to 66.7 |
| | ff_hot | 29.5 to 77.5 | 32.7 to 43.0 |
| lim_offset residual_mv, 3σ of 30 | tt | 0.244 | 0.247 |
| | ff_hot | 0.254 | 0.316 |
| lim_power p_mw | tt | 49.06 | 48.56 |

After the change, the phase margin stays between 90.7 and 93.1 degrees over the samples at every corner, lim_startup gives 100 % at every corner (90 % of the current 1.2 µs after the ramp starts at ss_cold, against 1.0 µs before), lim_acquisition gives 17.2 to 45.9 µs from power-up and 3.8 to 7.9 µs after 5 µs of test mode, within 0.2 µs of the figures before, and lim_noise gives 0.213 to 0.303 µA over the corners (0.255 µA at tt, 0.254 µA before).

The rows lim_gain_mismatch (30 samples at ff_hot) and lim_highpass_mismatch (30 samples at ss_cold and ff_cold) hold every sample. On this machine the 30 samples of lim_ac at ff_hot took 73 to 86 CPU seconds in three runs (user and system time of the command, 42 to 49 s on two cores), and those of lim_stab 17 to 26 CPU seconds a corner (9 to 14 s), so the two rows add about 2 CPU minutes to a sign-off run.
