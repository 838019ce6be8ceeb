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

The model reads `name value` lines, in SI units, from the file named by +model_params=PATH at time 0. A missing file, a missing name or a line that is not a name and a number ends the run with $fatal, and names it does not know are skipped. scripts/model_params.py writes the receive-mode parameters, and scripts/test_params.py the test-mode ones (z_test_ohm, dac_zero_a, dac_bit_a_0 to dac_bit_a_3, open_offset_a, comparator_offset_v, comparator_noise_v, comparator_delay_s).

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

The command bench `model` (scripts/model_bench.py) runs both parameter scripts, compiles the model, runs it three times and makes a transistor .ac of the whole receiver, all at the corner of the run. Figures whose names begin with chain_ come from transistors, and the others from the model or from its parameters.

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

The eye's Q is (mean of ones − mean of zeros) / (σ of ones + σ of zeros), so it holds both noise and intersymbol interference. prbs_sigma_ua is the mean of the two level spreads referred to the input through z_ohm. record_sensitivity_ua is the record's amplitude scaled by 6·(σ of ones + σ of zeros) / (mean of ones − mean of zeros) at the best phase, so the levels scale with the amplitude and the spread is held. The bench prints every figure and then fails when noise_error_pct exceeds 10% or when record_check_q lies more than 10% from 6. The bandwidth is judged against the transistor .ac, which is not used to make any parameter, so the model is not fitted to the figure it is judged on.

## Results

The bench was run with `signoff sim` at tt, ss_hot and ff_hot, with the extracted tia_input, scripts/test_params.py did not yet exist, so the test-mode parameters came from a file of nominal values (z_test_ohm 2560 Ω, the nominal DAC, no offsets, 0.5 mV of comparator noise, 0.2 ns delay), which no figure below depends on. ss_cold and ff_cold were not run.

| figure | source | tt | ss_hot | ff_hot |
|---|---|---|---|---|
| bw_mhz | model | 1027 | 887 | 1054 |
| chain_bw_mhz | transistors | 993 | 863 | 1020 |
| bw_error_pct | both | 3.4 | 2.7 | 3.3 |
| z_dbohm | model | 68.0 | 68.4 | 66.1 |
| chain_z_dbohm | transistors | 68.1 | 68.5 | 66.1 |
| f1_hz = f2_hz | blocks | 1.60 GHz | 1.38 GHz | 1.64 GHz |
| fu_hz | loop gain | 202 kHz | 141 kHz | 180 kHz |
| vlim_v | DC transfer | 207 mV | 198 mV | 289 mV |
| sigma_ua | .noise | 0.250 | 0.250 | 0.300 |
| sensitivity_ua | .noise | 1.50 | 1.50 | 1.80 |
| sensitivity_dbm | .noise | −23.9 | −23.9 | −23.1 |
| prbs_q | model | 3.09 | 3.16 | 3.21 |
| prbs_errors | model | 31 | 27 | 18 |
| prbs_sigma_ua | model | 0.48 | 0.47 | 0.56 |
| limit_high_mv, limit_low_mv | model | ±207 | ±198 | ±286 |
| CPU time of the bench, s | | 113 | 109 | 88 |

The ss_hot and ff_hot records counted 32767 bits. The record was then lengthened to 2^15 + 65 bits so that at least 2^15 are counted after the first 64, and the tt run was repeated with 32769 counted bits and the same Q and errors. About two thirds of the CPU time is the PRBS15 record in Icarus, and the rest is the five ngspice decks.

## Sensitivity and the record

The sensitivity follows the specification's definition, Q·σ with σ from .noise to 1 GHz. The model's noise is not cut at 1 GHz, because nothing in the chain cuts it there. At tt the record at the sensitivity amplitude gives a Q of 3.1 and 31 errors in 32769 bits, and the level spread referred to the input is 0.48 µA against the 0.25 µA of sigma_ua. Integrating the model's own density gives 0.33 µA to 2 GHz and 0.47 µA to the 25 GHz of its step rate, so most of the difference is noise above 1 GHz. Two real poles fall more slowly there than the transistor chain does (at 4 GHz the model's response is 2.6 times the composed one), so the model overstates this part. The record's Q is therefore a pessimistic model figure, and the sensitivity row of the datasheet stays with the specification's definition.
