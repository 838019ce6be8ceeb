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
| limiting amplifier | v_lin = A · (v_od + v_n − c) / (1 + s/(ω0·Q) + s²/ω0²), v_line = vlim_a · tanh(v_lin / vlim_a) |
| its offset loop, receive mode | dc/dt = 2π·fa · (v_line / A − lim_offset_v), so it is high-passed at fa and settles with lim_offset_v at its input |
| its offset loop, test mode | c held |

Z is z_ohm in receive mode and z_test_ohm in test mode. Receive mode starts from its operating point, so the correction starts at offset_a. The limiter is memoryless, so it keeps the zero crossings and the model cannot close a horizontal eye. The comparator is not clocked in receive mode and q holds.

The limiting amplifier of the limiting-amplifier version follows the buffer and drives v_line. It is present when its parameters are given, and v_od keeps the linear version's line in every case, so the comparator and the test-mode path are unchanged. A is lim_gain, ω0 is 2π·lim_f0_hz, Q is lim_q, fa is lim_fu_hz and vlim_a is lim_vlim_v. v_n is the amplifier's own input noise. The pole pair is two real poles for Q up to 0.5 and a complex pair above, and it is stepped exactly for an input held over the step, from the exponential of its state matrix. Its loop senses the limited output, so a limited output slews its correction at the rate that the limit allows, as the circuit's low-pass does. Receive mode starts with the amplifier's loop settled, with A · lim_offset_v at the line.

## Ports and per-die variables

| name | kind | meaning |
|---|---|---|
| i_d | input real | i_p − i_n in A |
| clk, test, swap, dac_en, dac[3:0] | input logic | as at rx_top |
| v_od | output real | outp − outn of the linear version (bp − bn of the limiting-amplifier version) in V |
| v_line | output real | outp − outn of the limiting-amplifier version in V, 0 without its parameters |
| q | output logic | comparator decision, changes comparator_delay_s after the falling clk edge |
| offset_a | real | input-referred chain offset in test mode, starts at open_offset_a |
| comparator_offset_v | real | starts at the parameter |
| lim_offset_v | real | residual offset at the amplifier's input, starts at the parameter |
| seed | integer | restarts both noise sources when assigned, 1 by default |
| noise_scale | real | 1 by default, 0 silences both noise sources |

## Parameters

The model reads `name value` lines, in SI units, from the file named by +model_params=PATH at time 0. scripts/model_params.py writes the receive-mode parameters, and scripts/test_params.py the test-mode ones (z_test_ohm, dac_zero_a, dac_bit_a_0 to dac_bit_a_3, open_offset_a, comparator_offset_v, comparator_noise_v, comparator_delay_s). The receive path (z_ohm, f1_hz, f2_hz, fu_hz, vlim_v) must always be given. The noise shape (noise_a_rms and the three shape parameters) and the test-mode group may each be left out, but only whole, so a run in receive mode with noise off reads five parameters. A missing file, a missing name of the receive path, a group given in part, or a line that is not a name and a number ends the run with $fatal, and names it does not know are skipped. The limiting amplifier (lim_gain, lim_f0_hz, lim_q, lim_fu_hz, lim_vlim_v, lim_offset_v) is a third group of the same kind, and its noise lim_noise_v_rthz may be added to it. A run that switches on noise without the noise shape, or without the amplifier's noise while the amplifier is present, or raises test or dac_en without the test-mode group, stops with $fatal at the next step. Without the test-mode group open_offset_a is zero, which receive mode cancels from its first step in any case.

| parameter | source, at the corner of the run |
|---|---|
| z_ohm | product of the three block responses at 10 MHz |
| f1_hz, f2_hz | two real poles with the composed response's −3 dB frequency and its ratio of the −10 dB to the −3 dB frequency; equal poles at the −3 dB frequency when the response falls faster than two equal poles can |
| fu_hz | crossover of the offset loop's loop gain, broken at the OTA inputs as in the stab bench |
| vlim_v | tanh through the test-mode DC transfer at ±400 µA, with the slope of the same transfer at 0 |
| noise_a_rms | differential output noise from .noise, 1 kHz to 1 GHz, over the transimpedance at 10 MHz |
| noise_wide_a_rms | the same from 1 kHz to 20 GHz |
| noise_white_a_rthz, noise_flicker_hz, noise_corner_hz | shape of the model's input noise, see below |
| lim_gain | the limiting-amplifier version's line over the linear line at 10 MHz, see below |
| lim_f0_hz, lim_q | a pole pair with that ratio's −3 dB frequency and its ratio of the −10 dB to the −3 dB frequency |
| lim_fu_hz | the frequency below 10 MHz where that ratio has fallen 3 dB |
| lim_vlim_v | tanh through the DC transfer of rx_lim in test mode at ±400 µA, with the slope lim_gain |
| lim_offset_v | DC line of rx_lim in receive mode over lim_gain, less bp − bn |
| lim_noise_wide_a_rms | differential line noise of rx_lim from .noise, 1 kHz to 20 GHz, over its transimpedance at 10 MHz |
| lim_noise_v_rthz | white density at the amplifier's input that brings the model's noise behind the amplifier to lim_noise_wide_a_rms |

The block responses come from one deck. tia_input has the photodiode model and the wire estimates at its inputs, the disabled DAC, the sinks at zero correction and tia_post as its load. A second tia_post is driven by a voltage-controlled copy of the first stage's output and loaded by tia_buffer and the 100 Ω line, and a second tia_buffer is driven by a copy of that post-amplifier output and loaded by the line, its wire estimates and the comparator. Every block has its own bias cell. The product of the three ratios is the composed transimpedance.

The limiting amplifier's responses come from a fourth section of the same deck. A fourth tia_buffer, driven by a copy of the post-amplifier output, drives bp and bn as rx_lim places them: the comparator, the wire estimates, and rx_lim without rx_top, which scripts/model_params.py builds as a subcircuit from spice/rx_lim.sp at each run (the termination, the test pads behind their resistors with 0.5 pF each, lim_bias from 50 µA and limiting_amp), with the amplifier into the 100 Ω line. The ratio of that line to the linear section's line, both over the same post-amplifier output, is the amplifier as the model places it behind v_od, and it holds the termination in place of the line and the amplifier's load on the buffer (lim_load_ratio, the buffer's gain into the termination over its gain into the line, is printed with it). Gain and pole pair come from the deck's .ac from 1 MHz, and the high-pass corner from a second .ac from 10 Hz. The limit and the residual offset come from a DC deck of the whole rx_lim: one operating point in receive mode with both loops active, then test mode, which opens the front loop and the amplifier's injection, at 200 µA on each input and at ±400 µA about that mean.

## Noise

The noise deck runs .noise of the whole receiver twice, from 1 kHz to 1 GHz for noise_a_rms and from 1 kHz to 20 GHz for noise_wide_a_rms and the output density. The model's input noise has the density S0·(1 + fk/f + (f/fc)²). It is made from three parts, all drawn from one seeded Gaussian source ($dist_normal in millionths of a sigma):

- white samples of density S0;
- the difference of successive white samples scaled by 1/(2π·fc·step), whose density is S0·sin²(πf·step)/(π·step·fc)², (f/fc)² well below the step rate;
- four first-order filtered sources with corners at 100 kHz, 1 MHz, 10 MHz and 100 MHz, each of variance S0·fk·ln 10, whose sum follows S0·fk/f within 10% between the first and the last corner.

The shape is fitted so that the model's output density follows the transistor output density. The target is the transistor output density over |Z(10 MHz)|, divided by the model's own stepped poles and high-pass, and it is fitted in relative terms from 1 MHz to 20 GHz. S0 is then scaled so that the model's output integrates from 1 kHz to 20 GHz to noise_wide_a_rms exactly.

The limiting-amplifier version's own .noise runs in a deck of its own, from 1 kHz to 20 GHz at its line, with its transimpedance at 10 MHz. The model's noise behind the amplifier's poles and high-pass is integrated to 20 GHz, and whatever the transistor figure holds beyond it is given to the amplifier as white noise at its input (lim_noise_v_rthz), drawn from a seeded source of its own. That part is the amplifier's own noise together with the termination's in place of the line, and scripts/model_params.py prints its share of the noise power as lim_noise_own_pct. scripts/model_params.py prints noise_fit_error_pct, the largest distance of the two output densities from 1 MHz to 20 GHz. model-wide-noise.md gives the reason for this fit and its figures at tt.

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
| lim_bw_mhz, lim_z_dbohm | model, the same sweep read at v_line |
| chain_lim_bw_mhz, chain_lim_z_dbohm | transistor .ac of rx_lim, photodiode model, test pads and 100 Ω line |
| lim_bw_error_pct | \|lim_bw_mhz − chain_lim_bw_mhz\| / chain_lim_bw_mhz |
| lim_prbs_q, lim_prbs_errors, lim_prbs_phase_ps, lim_prbs_sigma_ua | model, the first PRBS15 record read at the amplifier's output before its limit, errors counted at v_line |
| chain_lim_sigma_wide_ua | lim_noise_wide_a_rms, from .noise of rx_lim on transistors |
| lim_noise_error_pct | \|lim_prbs_sigma_ua − chain_lim_sigma_wide_ua\| / chain_lim_sigma_wide_ua |
| lim_record_sensitivity_ua, lim_record_sensitivity_dbm | model, amplitude at which that record reaches Q = 6, and the same in dBm |

The eye's Q is (mean of ones − mean of zeros) / (σ of ones + σ of zeros), so it holds both noise and intersymbol interference. prbs_sigma_ua is the mean of the two level spreads referred to the input through z_ohm. record_sensitivity_ua is the record's amplitude scaled by 6·(σ of ones + σ of zeros) / (mean of ones − mean of zeros) at the best phase, so the levels scale with the amplitude and the spread is held. Each bench prints every figure of its own, and the rows model_noise (noise_error_pct at most 10%) and model_record_check (record_check_q within 10% of 6) judge the two checks of the record. A miss of either is printed as a line that starts with miss: and leaves the other figures standing. The bandwidth is judged against the transistor .ac, which is not used to make any parameter, so the model is not fitted to the figure it is judged on.

The limiting-amplifier version's figures come from the same runs. The sweep prints the amplifier's line beside the buffer's at each frequency, with the drive cut so that the amplifier's output stays 1000 times below its limit, as the buffer's did before (at tt bw_mhz moved from 980.735 to 980.734 MHz and bw_error_pct from 3.04333 to 3.04331 %, with the larger block deck, and the records' figures did not move). The row model_lim_bw holds lim_bw_error_pct to 10 %. The first PRBS15 record also sums the amplifier's output before its limit. A memoryless limit keeps the sign of every sample, so the errors at the line are those before the limit, while the limit would compress the levels and spreads from which Q is taken. The record's amplitude is the linear version's estimate, and the limiting-amplifier version's record sensitivity scales it to Q = 6 as the linear one does, which is exact while the levels before the limit are linear in the amplitude.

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

## The limiting-amplifier version

Both benches were run once at each corner with `signoff sim signoff/pyrtia.toml model --corner C -j 1` and `signoff sim signoff/pyrtia.toml model_records --corner C -j 1`, one run at a time, at commit 13b1e2b, with the four drawn blocks from their merged extractions and lim_bias, limiting_amp, bias, idac and comparator on their schematics. The linear version's figures of these runs equal those of the sign-off run of 772e6f6 in the README to its printed digits. These runs came before the longer constant-gm reference of doc/notes/lim-gain-mismatch.md, so the limiting-amplifier figures here are those of the earlier amplifier; the datasheet gives them from the sign-off run.

| parameter or figure | source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| lim_gain | blocks | 205.4 | 186.5 | 222.8 | 235.3 | 144.5 |
| lim_f0_hz | blocks | 2.16 GHz | 1.85 GHz | 1.76 GHz | 2.70 GHz | 2.63 GHz |
| lim_q | blocks | 0.684 | 0.691 | 0.695 | 0.669 | 0.672 |
| lim_fu_hz | blocks, from 10 Hz | 45.5 kHz | 28.4 kHz | 34.8 kHz | 73.6 kHz | 51.5 kHz |
| lim_vlim_v | DC deck | 235 mV | 248 mV | 247 mV | 217 mV | 207 mV |
| lim_offset_v | DC deck | 35 µV | −15 µV | −3 µV | 76 µV | 97 µV |
| lim_load_ratio | blocks | 1.002 | 1.055 | 1.080 | 0.927 | 0.945 |
| lim_noise_v_rthz | noise fit | 4.19 nV/√Hz | 3.98 nV/√Hz | 5.06 nV/√Hz | 3.02 nV/√Hz | 4.33 nV/√Hz |
| lim_noise_own_pct | noise fit | 9.7 | 10.8 | 12.1 | 4.6 | 11.1 |
| lim_bw_mhz | model | 930 | 904 | 804 | 1156 | 967 |
| chain_lim_bw_mhz | transistors | 914 | 899 | 797 | 1125 | 942 |
| lim_bw_error_pct | both | 1.71 | 0.50 | 0.77 | 2.79 | 2.64 |
| lim_z_dbohm, chain_lim_z_dbohm | model, transistors | 112.62, 112.65 | 112.13, 112.14 | 113.58, 113.59 | 114.89, 114.99 | 108.14, 108.19 |
| lim_prbs_q, lim_prbs_errors | model | 4.79, 0 | 4.91, 0 | 4.97, 0 | 4.50, 1 | 4.56, 2 |
| lim_prbs_sigma_ua | model | 0.311 | 0.254 | 0.301 | 0.319 | 0.387 |
| chain_lim_sigma_wide_ua | transistors, .noise to 20 GHz | 0.309 | 0.251 | 0.297 | 0.313 | 0.384 |
| lim_noise_error_pct | both | 0.71 | 1.28 | 1.14 | 1.83 | 0.66 |
| lim_record_sensitivity_dbm | model | −22.94 | −23.83 | −23.05 | −22.86 | −22.00 |
| record_sensitivity_dbm, linear version | model | −22.52 | −23.42 | −22.63 | −22.46 | −21.61 |
| CPU time of model and model_records, s | | 29, 147 | 28, 140 | 28, 154 | 33, 183 | 38, 187 |

lim_load_ratio follows the kit resistors of the termination, which stand in for the line's ideal 100 Ω and move with the resistor corner, so the ratio of the two lines holds a few percent that the amplifier alone does not have. The amplifier cuts the noise that the linear line carries above its band, and the limiting-amplifier version needs 0.38 to 0.42 dB less light than the linear version for Q = 6 at every corner. Its pole pair lies at about twice the chain's bandwidth, so it trims the noise above 1 GHz rather than removing it, and the version's record still needs 0.8 to 1.3 dB more light than the specification's estimate to 1 GHz. The amplifier's own noise with the termination's makes 5 to 12 % of the version's noise power to 20 GHz.
