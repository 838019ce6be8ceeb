Design review
=============

The plan was reviewed twice before any circuit existed, by reading the specification and the plan and working concrete cases through them by hand, and the first complete circuit was reviewed once more after its sign-off run. Every finding below was folded into the design or is listed in signoff/pending. The last column names the run that covers the finding and what that run showed. Unless another run is named, the figures of the first three tables come from the sign-off run that ``make test`` makes (``signoff run`` on signoff/pyrtia.toml and signoff/tia_input.toml, five corners, tia_input extracted from its layout in every row, with its parallel fingers merged), in a clean clone of commit 97edacc on 2026-12-21, and those of the fourth table from the sign-off run of commit 772e6f6 on 2026-12-21, with tia_input, tia_post, tia_buffer and offset_loop extracted in every receiver row. Figures named as a scratch run come from block simulations outside the configuration, with the bench and corner given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A comparator offset above one LSB makes the flip check read equal decisions at the codes next to the result, so about a third of good dies fail at tt.
     - serious
     - The flip is checked in each order on either side of both results, and a result of 0 or 15 fails.
     - Icarus test of the sequencer (``make test``): comparator offsets of +3 and -3 LSB, chain offsets near both ends of the range and clamped dies, 124 checks, no failure. chain bench at every corner: code 7, pass, no bit error. logic bench: 400 dies around the model with comparator offsets over ±4 LSB, no failed check.
   * - R2
     - The input pair sized for high gain loads each input with about 420 fF, which takes the bandwidth below 600 MHz at ss_hot.
     - serious
     - 0.7 mA a side, a pair of about 100 um, a 450 ohm load and RF of 1.2 to 1.5 kohm, with C_gs and C_gd across RF in the budget.
     - ac bench at every corner on the extracted core: 1003 MHz at tt, 872 MHz at ss_hot, the lowest.
   * - R3
     - Every gain is gm times R with tails from a fixed reference, so the transimpedance falls about 7 dB from tt to ff_hot.
     - serious
     - tia_post and tia_buffer take their tails from a constant-gm reference on res_high_po, which has a start-up circuit.
     - ac bench: 65.0 dBohm at ff_hot, the lowest, against 66.4 dBohm at tt, with the buffer tail at 5.2 mA (doc/notes/power-corners.md). startup bench: 100 percent at every corner.
   * - R4
     - The OTA output window is referred to vdd and the sink gates to ground, so no control window holds across the corners.
     - serious
     - The integrator drives a PMOS copy of the OTA mirror device, and NMOS mirrors form the two sink currents from I_ctl and I_ref.
     - dcshift bench at every corner in both orders: shift of 1.54 mV or less, smallest saturation margin of a loop device 81.6 mV at ss_cold, held to 50 mV by the row loop_margin.
   * - R5
     - The integrating capacitor comes out at 185 to 390 pF.
     - serious
     - OTA gm and the control gain are chosen together for about 10 pF of MIM, with a loop gain of at least 30 dB.
     - stab bench at every corner: f_u from 115 kHz (ss_hot) to 308 kHz (ff_cold), phase margin 83.6 degrees or more, loop gain 42 dB or more at 1 Hz, on 14 pF of MIM.
   * - R6
     - An OTA offset of 2.5 mV sigma leaves no room for the 30-sample statistic and the systematic term.
     - serious
     - OTA input pair of about 13 um2 and mirror of about 20 um2 for sigma of 1.8 mV or less, systematic term counted.
     - offset bench, 30 samples at each corner: 3 sigma about the mean from 4.59 mV (ss_cold) to 5.30 mV (ff_hot).
   * - R7
     - A 15 mV comparator offset is 7 LSB at ff_hot, so one order clips at code 0.
     - serious
     - Comparator offset of 6 mV or less at 3 sigma, and the LSB stated per corner.
     - comparator bench, 30 samples at ff_hot: 3 sigma of 4.68 mV, or 1.46 LSB of the bench's 3.2 mV (the tester gain of 1.87 kohm at ff_hot gives 3.7 mV). Scratch runs of the same bench at the other corners gave 4.29 to 5.13 mV. The bench's LSB came from a typed-in transimpedance and was dropped later (U3); the LSB at each corner is 2 uA times the tester's gain of the selftest bench.
   * - R8
     - Noise of the reference diode reaches the sinks unfiltered.
     - minor
     - RC filter on the sink gates.
     - noise bench: 0.205 to 0.295 uA integrated over the corners, of which the loop and the two sinks, transistors and resistors, give 114 nA (ss_cold) to 166 nA (ff_hot), 29 to 35 percent of the noise power (see T2). With the filter capacitors doubled, sink and loop noise at 100 MHz is 2.30 to 2.79 pA/rtHz per input at every corner but ff_hot, where it is 3.31 pA/rtHz, above the 3 pA/rtHz budget. Three attempts are recorded in doc/notes/sink-noise-budget.md, and the miss is listed in signoff/pending.
   * - R9
     - The DAC current in test mode lowers the input and leaves the input tail 35 mV above saturation at ss_cold.
     - minor
     - The headroom budget includes test mode.
     - dcshift bench in test mode at ss_cold: the input-stage tail keeps 186 mV, read on the extracted core through its named nets.
   * - R10
     - Narrow RF resistors mismatch by about 2 percent, which turns the 100 uA sink bias into 2 uA of input offset.
     - minor
     - RF drawn at w of 5.73 um or more.
     - offset bench, open-loop run in test mode: one sigma of 1.81 to 2.29 uA against the 2.5 uA budget (see T1).
   * - R11
     - The transient benches closed the CPU budget without margin.
     - minor
     - Maximum step of 5 ps while data runs and 20 ps in test mode, only measured nets saved, CPU time recorded.
     - The CPU time of every bench is recorded in the README. With the core's extraction merged to one device a group of fingers (doc/notes/merged-extraction.md) the whole run takes 35 minutes on 8 cores, down from 51 minutes with Magic's netlist, and still longer than the 30 minutes CI aims at, which is listed in signoff/pending.
   * - R12
     - The headroom text placed the RF gap at the wrong input level.
     - minor
     - Text corrected: the gap is at the 400 uA overload peak, where the pair stays saturated.
     - overload bench at every corner: horizontal eye of 0.99 to 1 UI at 400 uA, so the pair stays in its working range at the overload peak.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The flip check read codes right at the decision threshold, so comparator and chain noise of about 1.2 mV rms against a 4.4 mV LSB failed about 30 percent of good dies.
     - serious
     - The flip is checked at min(c1, c2) - 1 and max(c1, c2) + 2, clamped to 0 and 15, and every decision is the majority of three comparator clocks.
     - Icarus test of the sequencer: 400 good dies at 0.27 LSB rms of decision noise all pass. A scratch copy with the first check passed 72.5 percent of them, or 81.75 percent with majority decisions.
   * - S2
     - I_ref taken from the OTA's live mirror node adds a path of gain 2.2 around the integrator, which moves the loop's unity gain to about 10 MHz.
     - serious
     - I_ref comes from a separate diode-connected copy that carries a fixed half of the OTA tail current. In test mode the control gate is switched to it and the integrator is held at the OTA's own mirror node.
     - stab bench: f_u of 168 kHz at tt and 115 to 308 kHz over the corners, held by the row offset_loop_fu.
   * - S3
     - The sequencer gave the tester no way to hold a DAC code, so the gain test at codes 4 and 11 was impossible.
     - serious
     - Inputs force_en and force_code hold test, dac_en and the DAC code while force_en is high.
     - selftest bench: the staircase is driven through these inputs and gives 2.11 kohm at tt and 1.87 kohm at ff_hot, held by the row tester_gain.
   * - S4
     - The self-test started 100 ns after test rose, before the sink gates had settled, so a die with a cancelled chain offset could fail.
     - serious
     - WAIT is 32 cycles. With the sink-gate filter capacitors doubled for noise, a 10 uA correction settles within 0.1 uA 227 ns after test rises at ss_cold, and the 320 ns wait is about seven time constants of its 47 ns tail.
     - selftest and selftest_low benches start from a loop settled against a chain offset of +5.5 and -5.5 uA: code error 0.49 LSB at most. selftest_low now runs outside CI (``make selftest-low``, doc/selftest-low.md), where the run of 25900c8 gave 0.50 LSB at most. The logic bench applies fixed comparator offsets over ±4 LSB with chain offsets across and beyond the window to 400 dies around the model: no failed check.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The open-loop offset in test mode had a sigma of 4.3 to 5.8 uA against the 2.5 uA budget, so the self-test failed 4 to 8 percent of working dies at wafer sort.
     - serious
     - A split by block (``make offset-split``, doc/notes/open-loop-offset-split.md) showed the 26 um by 0.15 um tia_post pair leading with 4.1 to 4.7 uA. It became 78 um by 0.5 um with two load resistors a side. On the extracted core the row then missed at ff_hot by 0.6 percent, so the sink replicas and the subtractor of the offset loop were enlarged to 32 um2 each (doc/notes/open-loop-offset.md, two recorded attempts).
     - open_loop_offset at every corner: one sigma of 2.01 uA at tt and 1.81 (ss_cold) to 2.29 uA (ff_hot), on the extracted core. The split of the first circuit and of attempt 1 is in doc/notes/open-loop-offset-split.md. The datasheet gives the wafer-sort yield that follows from it.
   * - T2
     - The noise split read only the MOS lines of the summary and left out every poly resistor, so the loop and sinks seemed to give 13 to 17 percent of the noise power.
     - serious
     - scripts/noise_share.py counts resistor lines too, finds the sinks by their connections in the run's netlist, checks that the items add up to the total, and fails on a missing group.
     - tests/test_noise_share.py, with logs that hold both kinds of line and a core whose devices are renumbered. noise bench: the loop and the two sinks give 114 nA (ss_cold) to 166 nA (ff_hot), 29 to 35 percent of the noise power, and all resistors 53 to 59 percent. The noise row is met with 0.205 to 0.295 uA.
   * - T3
     - dcshift and the noise split found core devices by instance name, which the flat extraction renumbers.
     - serious
     - dcshift takes the core's margins from reference devices held at the voltages of named nets (tail, sinkp, sinkn, inputs, stage outputs), and the noise split finds the sinks by their connections.
     - dcshift and noise rows on the extracted core at every corner: shift of 1.54 mV at most, smallest core margin 131 mV (tail in test mode, ss_hot). tests/test_decks.py runs the computations of dcshift, stab and offset on decks with a known answer, each also with a planted error that must miss it.
   * - T4
     - The logic bench planned without corners could not take model parameters that CI makes.
     - serious
     - The logic bench becomes a command bench at tt that simulates the DAC and comparator and runs the sequencer around the model.
     - logic bench at tt: DAC and comparator decks give z_test 2.09 kohm, bit steps of 1.99 to 15.96 uA and 0.20 mV of comparator noise; 400 dies around the model, 203 passing and 340 near a code edge, no failed check; reset test with no unknown output. The planted fault tests/faults/flip_clamp_wrap.patch gives 3 failed checks.
   * - T5
     - The model's memoryless limiter keeps the zero crossings, so it cannot give an overload figure.
     - serious
     - Overload comes from a transistor amplitude sweep of the overload bench at ss_cold and ff_hot, and the model's limiter is checked against the 400 uA eye.
     - ``make overload-sweep``, recorded in doc/overload.md: overload of at least 400 uA (+0.3 dBm), the amplitude of the horizontal_eye row, at ss_cold and ff_hot. The sweep's larger amplitudes drive the inputs above the supply, beyond the rating of the 1.8 V devices on them and the compliance of a photodiode biased from vdd, so they are simulation runs and not a rating. At 400 uA the model's limiter gives 91 and 189 mV at ss_cold and ff_hot against 93 and 192 mV of the transistor eye.
   * - T6
     - The core's configuration had no locked limits file.
     - serious
     - signoff/tia_input.toml includes the locked signoff/tia_input.limits.toml, whose one row is the bandwidth of the extracted stage alone.
     - input_stage_bandwidth at every corner: 1165 MHz at tt, 1006 MHz at ss_hot the lowest. The same configuration passes drc, lvs, pex and its planted layout fault.
   * - T7
     - Power-up acquisition is slew-limited and had no bench.
     - minor
     - benches/acquisition.sp with the rows acquisition_powerup (at most 50 us) and acquisition_test_exit (at most 20 us).
     - acquisition bench at every corner: 21.0 to 42.5 us (ss_cold) from power-up and 4.0 to 5.8 us (ss_hot) after 5 us of test mode.
   * - T8
     - No planned fault could move a model figure, because model_bw compares two figures from the same netlist.
     - minor
     - An own row on an absolute model figure and a circuit fault aimed at it.
     - Own row model_bandwidth (the model's bandwidth at least 600 MHz): 894 MHz at ss_hot the lowest. The planted fault tests/faults/buffer_pair_width.patch (buffer pair drawn ten times too wide) takes it to 274 to 354 MHz at every corner while model_bw stays within 4.2 percent.
   * - T9
     - inp and inn had no wire estimate, although the pad route, the DAC switches and the join of RF lie outside the core.
     - minor
     - 10 fF on each input in rx_top and in the stab bench.
     - ac bench: bandwidth 872 MHz at ss_hot, the lowest.
   * - T10
     - The power at every corner had no source.
     - minor
     - The stretch row power_corners on the power bench at every corner.
     - power bench: 16.4 mW at tt, 10.1 mW (ss_cold) to 25.6 mW (ff_hot) over the corners, after the buffer tail was drawn at 5.2 mA (doc/notes/power-corners.md).

Review of the drawn core, model, logic flow and datasheet
---------------------------------------------------------

The sign-off run of f2849eb was repeated on a clean clone and its netlists, layout, fault patches, pending list, README, datasheet and waveforms were read, further cases were simulated on the extracted core, and the new plan sections (every block drawn, CI time, the limiting-amplifier version) went to one more reviewer. V1 to V3 belong to the limiting-amplifier version and are covered by its sign-off run, that of b1fa846.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The sign-off run took 35 minutes against the 30 that CI aims at: 186 CPU minutes of benches and 28 of planted faults, most of it in the two co-simulated test-mode decks at a 20 ps step and in the model bench rerun at every corner by the buffer fault.
     - serious
     - The selftest deck steps at 50 ps, which resolves the comparator's 100 MHz decisions (every printed figure within 0.065 percent of the 20 ps run at every corner, codes and pass flags equal, doc/notes/ci-time.md). The stretch row selftest_accuracy_low moved to ``make selftest-low`` (doc/selftest-low.md). The model bench was split into ``model`` (gain, poles and sine sweep) and ``model_records`` (noise fit and PRBS records), so the buffer fault reruns the short one. Every drawn block is simulated from its merged extraction.
     - The sign-off run of 772e6f6 (``.ci/run`` in a clean clone, empty HOME): 21.5 minutes of wall time, 107.4 CPU minutes of benches over the five configurations and 5.6 of planted faults. The first run with every block drawn (9ba58f1) had taken 146.9 CPU minutes, because the offset loop's extraction slows every transient by about half; the chain deck at 50 ps, the selftest deck at 100 ps, the eye record at 10 ps and a nominal bench of its own for the comparator's decision time brought it down, every figure of each changed deck within 0.5 percent of its slower run, with codes and pass flags equal, but for one 10 ps step of the chain's best sampling phase at two corners, which no row reads (doc/notes/ci-time.md).
   * - U2
     - Only tia_input was drawn, so no receiver row was extracted in signoff's words and a user could not place the other blocks.
     - serious
     - tia_post, tia_buffer and offset_loop are drawn by their own Magic scripts, each with its configuration of kind analog and locked row, and every receiver run simulates the four drawn blocks from their merged extractions. bias, idac and comparator are not drawn yet, so signoff still labels every receiver row schematic (signoff/pending, extracted-label).
     - SIGNOFF PASS on signoff/tia_input.toml, tia_post.toml, tia_buffer.toml and offset_loop.toml (drc, lvs, pex and each row at five corners): input_stage_bandwidth 989 MHz (ss_hot), post_stage_bandwidth 1877 MHz (ss_hot), buffer_stage_bandwidth 98 GHz (ff_cold), loop_phase_margin 81.5 degrees (ff_cold). extracted-runs: 216 of 216 receiver runs used each of the four merged extractions. The planted layout fault tests/faults/column_strap_short.patch is caught by lvs.
   * - U3
     - The comparator bench printed an offset in LSB from a typed-in chain transimpedance.
     - minor
     - The LSB figure is dropped from the comparator bench. The chain's own LSB at each corner is 2 uA times the tester's gain of the selftest bench.
     - comparator bench at every corner: no LSB figure. The tester's gain of the selftest bench is 1.87 to 2.70 kohm over the corners, so the LSB is 3.7 to 5.4 mV.
   * - U4
     - One microvolt above its threshold the comparator took 4.76 ns at ss_cold from the deciding falling edge, and the sequencer sampled q at the rising edge 5 ns after it.
     - minor
     - The sequencer takes q into a register at the next falling edge, a whole period after the deciding edge, and the comparator's SR latch holds q until then. The two outcomes of the flip check's first code are registered while a trial runs, so the half-period path from that register stays short (doc/notes/comparator-sampling-edge.md). The comparator bench prints the decision time 10 uV above its threshold and the margin to the sampling edge, held to 1 ns by the row comparator_sample_margin.
     - comparator_timing bench at every corner: 10 uV above its threshold the comparator decides in 1.61 (ff_cold) to 4.49 ns (ss_hot) and leaves 5.51 to 8.39 ns before the sampling edge (row comparator_sample_margin, at least 1 ns). logic bench: 400 dies, 0 failed checks, reset test with no unknown output. flow: no violation, 0.484 ns of setup slack at the slow corner and 0.197 ns of hold slack at the fast one. chain bench: code 7, pass and no bit error at every corner. At the crossings the slowest decision is 4.49 ns at ss_rlow (doc/crossings.md).
   * - U5
     - About half of the linear chain's output noise power lies above 1 GHz, so the record sensitivity trails the specification's estimate by 1.3 to 1.6 dB.
     - minor
     - The limiting-amplifier version band-limits the receive path with the amplifier's pole pair, and its record sensitivity from the model, with the amplifier in the model, is its headline figure beside the linear version's. The amplifier alone must keep 1.5 GHz at every corner (the architecture's budget), so its poles lie at 1.8 to 2.7 GHz and remove only part of the noise above 1 GHz.
     - model_records bench in the sign-off run of b1fa846: the linear version's record needs -23.4 (ss_cold) to -21.6 dBm (ff_hot) and the limiting-amplifier version's -23.8 to -22.0 dBm, 0.4 dB less at every corner, still 0.9 to 1.2 dB more light than the specification's estimate of -24.7 to -23.2 dBm with the noise to 1 GHz. The row model_lim_noise holds the record's noise to the transistors' .noise to 20 GHz (0.52 to 1.34 percent).
   * - V1
     - The limited line carries no DC gain: at codes 4 and 11 the bp/bn difference of about 15 mV becomes about 0.9 V behind 36 dB and sits at the limit, so a tester reading the line cannot see a die with half the gain.
     - serious
     - bp and bn leave rx_lim through the test pads tbp and tbn behind 1.9 kOhm of res_high_po each, which keeps the pad and probe capacitance off the 25 Ohm nodes, and the amplifier's loop is held in test mode. The row lim_tester_gain reads the gain at the pads at forced codes 4 and 11.
     - lim_tester bench in the sign-off run of b1fa846: 1.74 (ff_hot) to 2.49 kOhm (ff_cold) at the pads, 2.09 kOhm at tt against 2.11 kOhm that the receiver's selftest bench reads at its line, with 0.5 pF on each pad.
   * - V2
     - An output tail of at least 8 mA at the lowest constant-gm reference comes to 18.8 mA at ff_hot, and the version to about 53 mW against the 45 mW first planned.
     - serious
     - The pre-driver (2.5 mA) and the output stage (9.5 mA) copy the iref_lim diode of lim_bias, which holds over the corners, and the budget is 50 mW at tt. The back-termination falls to about 40 Ohm at the low resistor corners, so the output tail is sized for 400 mV there.
     - lim_power bench: 48.6 mW at tt. lim_eye bench: a vertical eye at the line of 413 (ff_hot) to 497 mV (ss_cold) at 20 uA, with 20-80 percent edges of 27 to 40 ps, no bit error at any corner.
   * - V3
     - The amplifier's own offset loop slews whenever its output limits: its own offset or a forced code wound into it pins the output, so its RC node moves at the open-loop rate, about 90 us from power-up and 140 us after code 11 with a 5 kHz corner.
     - serious
     - The loop is held in test mode (its input switches open and the injection is cut in the transconductor's tail), its corner lies within 10 to 100 kHz, and a start timer bypasses 26 of the 27 low-pass units for about 70 us after power-up and after test mode, so the loop follows the front loop while that one still holds bp and bn at a limit (doc/notes/lim-loop-windup.md). The two loops are in cascade. The gain-stage tails copy a long 1:16 constant-gm reference, so the corner holds its window over mismatch (doc/notes/lim-gain-mismatch.md).
     - lim_acquisition bench in the sign-off run of b1fa846: the line within 20 mV of its final value 17.2 to 45.9 us (ss_cold) after power-up and 3.8 to 7.9 us (ss_hot) after 5 us of test mode, with 100 and 20 uA on the inputs in the worse order. lim_stab bench: phase margin 91.1 degrees or more with the timer run out and 92.0 with it on, corner 32.1 to 58.1 kHz, and 22.0 to 66.7 kHz over 30 samples at ss_cold and ff_cold. lim_offset: 0.316 mV at 3 sigma at ff_hot. The planted fault lim_injection_sign (the injection's sign exchanged) is caught by lim_stability, whose margin comes out at -87.5 to -88.9 degrees at the five corners in that run.
   * - V4
     - Straps of the constant-gm stages were planned for the typical tail, and would run 49 percent over the 1 mA/um rule with the ff_hot tail in one side.
     - serious
     - Every strap of tia_post and tia_buffer is sized for its ff_hot tail in one side (8.1 mA and 3.2 mA), and so are the pair stripes and their vias (doc/notes/pair-stripe-current.md). The end contact of each buffer stripe stays above the kit's 0.36 mA per cut after two recorded attempts, which lost buffer gain, and is listed in signoff/pending.
     - signoff/tia_buffer.toml and tia_post.toml: drc and lvs pass with every strap at 8 um for the buffer's 8.1 mA and its post-amplifier's 3.2 mA in one side, and the outputs carry 39.6 and 36.4 fF (of 40) and 13.1 and 14.8 fF (of 15). The stripe table of doc/notes/pair-stripe-current.md gives every metal and via within its rule and the end contacts of the buffer stripes at 0.40 and 0.46 mA against 0.36 mA per cut.
   * - V5
     - The CI plan counted 150 CPU minutes of benches and 5 of faults, against 186 and 28 measured.
     - serious
     - The plan is rebased on the measured run, with at most 120 CPU minutes of benches and 10 of faults, and scripts/bench_times.py gives each bench's CPU minutes from the run folder.
     - The bench table of the README, from scripts/bench_times.py on the sign-off run of 772e6f6: 107.4 CPU minutes of benches and 5.6 of faults, 21.5 minutes of wall time.
