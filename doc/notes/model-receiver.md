# Real-number model of the receiver

## Design

model/rx_model.sv is a real-number SystemVerilog model of the receiver for records too long for transistors. It steps the chain every 20 ps (40 steps a bit at 1.25 Gb/s) and runs under Icarus Verilog 13 with `iverilog -g2012`. The differential input current passes, in this order, through the input-referred noise, the transimpedance, two real poles, a tanh limiter and the offset loop:

| stage | equation |
|---|---|
| input | i = i_d + offset_a + i_dac + i_noise − correction |
| gain and poles | v_lin = Z · i / ((1 + s/2πf1)(1 + s/2πf2)), each pole stepped by its exact exponential decay |
| limiter | v_od = vlim · tanh(v_lin / vlim) |
| offset loop, receive mode | d(correction)/dt = 2π·fu · v_od / Z, so the chain is high-passed at fu |
| offset loop, test mode | correction held at 0 |
| DAC | i_dac = dac_zero_a + Σ dac_bit_a_k over the raised bits, while dac_en is 1 |
| comparator | on a falling clk in test mode, q = (±v_od + comparator_offset_v + noise > 0) after comparator_delay_s, with − while swap is high |

Z is z_ohm in receive mode and z_test_ohm in test mode. Receive mode starts from its operating point, so the correction starts at offset_a. The limiter is memoryless, so it keeps the zero crossings and the model cannot close a horizontal eye. The comparator is not clocked in receive mode and q holds.

## Ports and per-die variables

| name | kind | meaning |
|---|---|---|
| i_d | input real | i_p − i_n in A |
| clk, test, swap, dac_en, dac[3:0] | input logic | as at rx_top |
| v_od | output real | outp − outn in V |
| q | output logic | comparator decision, changes comparator_delay_s after the falling clk edge |
| offset_a | real | input-referred chain offset in test mode, starts at open_offset_a |
| comparator_offset_v | real | starts at the parameter |
| seed | integer | restarts both noise sources when assigned, 1 by default |
| noise_scale | real | 1 by default, 0 silences both noise sources |

## Parameters

The model reads `name value` lines, in SI units, from the file named by +model_params=PATH at time 0. scripts/model_params.py writes the receive-mode parameters, and scripts/test_params.py the test-mode ones (z_test_ohm, dac_zero_a, dac_bit_a_0 to dac_bit_a_3, open_offset_a, comparator_offset_v, comparator_noise_v, comparator_delay_s). The receive path (z_ohm, f1_hz, f2_hz, fu_hz, vlim_v) must always be given. The noise shape (noise_a_rms and the three shape parameters) and the test-mode group may each be left out, but only whole, so a run in receive mode with noise off reads five parameters. A missing file, a missing name of the receive path, a group given in part, or a line that is not a name and a number ends the run with $fatal, and names it does not know are skipped. A run that switches on noise without the noise shape, or raises test or dac_en without the test-mode group, stops with $fatal at the next step. Without the test-mode group open_offset_a is zero, which receive mode cancels from its first step in any case.

| parameter | source, at the corner of the run |
|---|---|
| z_ohm | product of the three block responses at 10 MHz |
| f1_hz, f2_hz | two real poles with the composed response's −3 dB frequency and its ratio of the −10 dB to the −3 dB frequency; equal poles at the −3 dB frequency when the response falls faster than two equal poles can |
| fu_hz | crossover of the offset loop's loop gain, broken at the OTA inputs as in the stab bench |
| vlim_v | tanh through the test-mode DC transfer at ±400 µA, with the slope of the same transfer at 0 |
| noise_a_rms | differential output noise from .noise, 1 kHz to 1 GHz, over the transimpedance at 10 MHz |
| noise_wide_a_rms | the same from 1 kHz to 20 GHz |
| noise_white_a_rthz, noise_flicker_hz, noise_corner_hz | shape of the model's input noise, see below |

The block responses come from one deck. tia_input has the photodiode model and the wire estimates at its inputs, the disabled DAC, the sinks at zero correction and tia_post as its load. A second tia_post is driven by a voltage-controlled copy of the first stage's output and loaded by tia_buffer and the 100 Ω line, and a second tia_buffer is driven by a copy of that post-amplifier output and loaded by the line, its wire estimates and the comparator. Every block has its own bias cell. The product of the three ratios is the composed transimpedance.

## Noise

The noise deck runs .noise of the whole receiver twice, from 1 kHz to 1 GHz for noise_a_rms and from 1 kHz to 20 GHz for noise_wide_a_rms and the output density. The model's input noise has the density S0·(1 + fk/f + (f/fc)²). It is made from three parts, all drawn from one seeded Gaussian source ($dist_normal in millionths of a sigma):

- white samples of density S0;
- the difference of successive white samples scaled by 1/(2π·fc·step), whose density is S0·sin²(πf·step)/(π·step·fc)², (f/fc)² well below the step rate;
- four first-order filtered sources with corners at 100 kHz, 1 MHz, 10 MHz and 100 MHz, each of variance S0·fk·ln 10, whose sum follows S0·fk/f within 10% between the first and the last corner.

The shape is fitted so that the model's output density follows the transistor output density. The target is the transistor output density over |Z(10 MHz)|, divided by the model's own stepped poles and high-pass, and it is fitted in relative terms from 1 MHz to 20 GHz. S0 is then scaled so that the model's output integrates from 1 kHz to 20 GHz to noise_wide_a_rms exactly. scripts/model_params.py prints noise_fit_error_pct, the largest distance of the two output densities from 1 MHz to 20 GHz. model-wide-noise.md gives the reason for this fit and its figures at tt.

## Bench

scripts/model_bench.py holds two command benches, and each simulates its own parameters at the corner of the run, since benches share no results. Both keep the model in receive mode, so neither runs scripts/test_params.py.

| bench | command | runs |
|---|---|---|
| model | `model_bench.py bandwidth` | scripts/model_params.py without the noise deck, the model's sine sweep, and a transistor .ac of the whole receiver |
| model_records | `model_bench.py records` | scripts/model_params.py with the noise deck and its fit, then the PRBS15 record, the check record and the PRBS7 record at 400 µA, one after another |

The model bench is the short one (about 21 s of CPU at tt against 3 minutes for model_records), so the planted fault that must move a model figure reruns only the gain, the poles and the sweep. Figures whose names begin with chain_ come from transistors, and the others from the model or from its parameters. The model bench prints the first five figures below, and model_records the rest.

| figure | source |
|---|---|
| bw_mhz, z_dbohm | the model's own sine sweep in receive mode, noise off, amplitude fitted by least squares at each of 72 frequencies |
| chain_bw_mhz, chain_z_dbohm | transistor .ac of rx_top, photodiode model and 100 Ω line |
| bw_error_pct | \|bw_mhz − chain_bw_mhz\| / chain_bw_mhz |
| sigma_ua | noise_a_rms, from .noise on transistors |
| sigma_wide_ua | noise_wide_a_rms, from .noise on transistors |
| noise_above_1g_pct | share of the transistor noise power to 20 GHz that lies above 1 GHz |
| sensitivity_ua, sensitivity_dbm | X = 6·sigma, and X / 0.37 A/W in dBm, the specification's estimate from .noise |
| prbs_bits, prbs_q, prbs_errors, prbs_phase_ps, prbs_sigma_ua | model, PRBS15 record with noise at X = sensitivity_ua, at the sampling phase of the largest Q |
| noise_error_pct | \|prbs_sigma_ua − sigma_wide_ua\| / sigma_wide_ua |
| record_sensitivity_ua, record_sensitivity_dbm | model, amplitude at which the record reaches Q = 6, and the same in dBm |
| record_check_q, record_check_errors | model, a second PRBS15 record at record_sensitivity_ua |
| limit_high_mv, limit_low_mv | model, mean levels of ones and zeros at the best phase of a PRBS7 record at 400 µA peak-to-peak, noise off |

The eye's Q is (mean of ones − mean of zeros) / (σ of ones + σ of zeros), so it holds both noise and intersymbol interference. prbs_sigma_ua is the mean of the two level spreads referred to the input through z_ohm. record_sensitivity_ua is the record's amplitude scaled by 6·(σ of ones + σ of zeros) / (mean of ones − mean of zeros) at the best phase, so the levels scale with the amplitude and the spread is held. Each bench prints every figure of its own, and the rows model_noise (noise_error_pct at most 10%) and model_record_check (record_check_q within 10% of 6) judge the two checks of the record. A miss of either is printed as a line that starts with miss: and leaves the other figures standing. The bandwidth is judged against the transistor .ac, which is not used to make any parameter, so the model is not fitted to the figure it is judged on.

## Results

The bench was run once at each corner below with `signoff sim ... model --corner C -j 1`, with the extracted tia_input and the test-mode parameters from scripts/test_params.py, before it was split in two. ss_cold and ff_cold were not run. Every record counted 32769 bits. The split benches give the same figures to the printed digit at tt, as the note on the CI time of the sign-off run records.

| figure | source | tt | ss_hot | ff_hot |
|---|---|---|---|---|
| bw_mhz | model | 1033 | 891 | 1059 |
| chain_bw_mhz | transistors | 1004 | 870 | 1030 |
| bw_error_pct | both | 2.9 | 2.5 | 2.9 |
| z_dbohm | model | 66.4 | 66.6 | 65.0 |
| chain_z_dbohm | transistors | 66.4 | 66.6 | 65.0 |
| f1_hz = f2_hz | blocks | 1.60 GHz | 1.39 GHz | 1.64 GHz |
| fu_hz | loop gain | 165 kHz | 112 kHz | 157 kHz |
| vlim_v | DC transfer | 136 mV | 131 mV | 190 mV |
| noise_corner_hz, noise_flicker_hz | fit | 2.33 GHz, 27 MHz | 1.84 GHz, 19 MHz | 2.06 GHz, 31 MHz |
| sigma_ua | transistors, .noise to 1 GHz | 0.242 | 0.243 | 0.289 |
| sigma_wide_ua | transistors, .noise to 20 GHz | 0.336 | 0.327 | 0.419 |
| noise_above_1g_pct | transistors | 48 | 45 | 53 |
| sensitivity_ua | transistors, .noise estimate | 1.452 | 1.459 | 1.731 |
| sensitivity_dbm | transistors, .noise estimate | −24.06 | −24.04 | −23.30 |
| prbs_q | model | 4.26 | 4.39 | 4.08 |
| prbs_errors | model | 1 | 1 | 1 |
| prbs_sigma_ua | model | 0.340 | 0.330 | 0.423 |
| noise_error_pct | both | 0.9 | 1.0 | 1.1 |
| record_sensitivity_ua | model | 2.046 | 1.995 | 2.547 |
| record_sensitivity_dbm | model | −22.57 | −22.68 | −21.62 |
| record_check_q, record_check_errors | model | 5.97, 0 | 5.98, 0 | 5.97, 0 |
| limit_high_mv, limit_low_mv | model | ±136 | ±131 | ±189 |
| CPU time of the bench, s |  | 193 | 175 | 187 |

scripts/model_params.py gave a noise_fit_error_pct of 20.4 at tt, 21.6 at ss_hot and 17.4 at ff_hot. The two PRBS15 records take about two thirds of the CPU time and the ngspice decks the rest.

## Sensitivity and the record

The datasheet can state two sensitivities, and they answer different questions.

| figure | source | definition |
|---|---|---|
| sensitivity_ua, sensitivity_dbm | transistors | the specification's estimate, Q·σ with Q = 6 and σ from .noise to 1 GHz over \|Z(10 MHz)\| |
| record_sensitivity_ua, record_sensitivity_dbm | model | amplitude at which the model's PRBS15 record reaches Q = 6 at its best sampling phase |

The record counts what the specification's estimate leaves out. The chain does not cut its noise at 1 GHz, and the transistor .noise to 20 GHz puts 48% of the noise power above 1 GHz at tt, 45% at ss_hot and 53% at ff_hot. The record also holds the intersymbol interference of the poles and of the offset loop's high-pass. At tt the wide noise alone raises σ by 0.336/0.242, or 1.43 dB in optical power, and the record needs 1.49 dB more than the estimate. At ss_hot and ff_hot the record needs 1.36 and 1.68 dB more, against 1.28 and 1.62 dB from the noise alone. The remaining 0.06 to 0.08 dB is the intersymbol interference together with the record's spread lying about 1% above the transistor σ. The model's noise is fitted to the transistor density to 20 GHz, and its record spread lies within 1.1% of the transistor's σ to 20 GHz at all three corners, so the record figure rests on the transistor noise and not on the model's shape alone.
