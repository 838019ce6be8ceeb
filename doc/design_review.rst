Design review
=============

The plan was reviewed twice before any circuit existed, by reading the specification and the plan and working concrete cases through them by hand. Every finding below was folded into the design. The last column names the run that covers the finding and what that run showed. Unless another run is named, figures come from the sign-off run that ``make test`` makes (``signoff run signoff/pyrtia.toml``, schematic netlists, five corners), in a clean clone of commit c10a55f on 2026-12-20. Figures named as a scratch run come from block simulations outside the configuration, with the bench and corner given.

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
     - Icarus test of the sequencer (``make test``): comparator offsets of +3 and -3 LSB, chain offsets near both ends of the range and clamped dies, 124 checks, no failure. chain bench at every corner: code 7, pass, no bit error.
   * - R2
     - The input pair sized for high gain loads each input with about 420 fF, which takes the bandwidth below 600 MHz at ss_hot.
     - serious
     - 0.7 mA a side, a pair of about 100 um, a 450 ohm load and RF of 1.2 to 1.5 kohm, with C_gs and C_gd across RF in the budget.
     - ac bench at every corner: 1052 MHz at tt, 917 MHz at ss_hot, the lowest.
   * - R3
     - Every gain is gm times R with tails from a fixed reference, so the transimpedance falls about 7 dB from tt to ff_hot.
     - serious
     - tia_post and tia_buffer take their tails from a constant-gm reference on res_high_po, which has a start-up circuit.
     - ac bench: 64.1 dBohm at ff_hot, the lowest, against 66.9 dBohm at tt. startup bench: 100 percent at every corner.
   * - R4
     - The OTA output window is referred to vdd and the sink gates to ground, so no control window holds across the corners.
     - serious
     - The integrator drives a PMOS copy of the OTA mirror device, and NMOS mirrors form the two sink currents from I_ctl and I_ref.
     - dcshift bench at every corner in both orders: shift of 1.52 mV or less, smallest saturation margin of a loop device 86 mV at ss_hot.
   * - R5
     - The integrating capacitor comes out at 185 to 390 pF.
     - serious
     - OTA gm and the control gain are chosen together for about 10 pF of MIM, with a loop gain of at least 30 dB.
     - stab bench at every corner: f_u from 133 kHz (ss_hot) to 310 kHz (ff_cold), phase margin 85.0 degrees or more, loop gain 41 dB or more at low frequency (scratch run of the offset-loop stability deck), on 14 pF of MIM.
   * - R6
     - An OTA offset of 2.5 mV sigma leaves no room for the 30-sample statistic and the systematic term.
     - serious
     - OTA input pair of about 13 um2 and mirror of about 20 um2 for sigma of 1.8 mV or less, systematic term counted.
     - offset bench, 30 samples at each corner: 3 sigma about the mean from 4.05 mV (ss_cold) to 4.35 mV (ff_hot).
   * - R7
     - A 15 mV comparator offset is 7 LSB at ff_hot, so one order clips at code 0.
     - serious
     - Comparator offset of 6 mV or less at 3 sigma, and the LSB stated per corner.
     - comparator bench, 30 samples at ff_hot: 3 sigma of 4.69 mV, or 1.47 LSB of 3.2 mV. Scratch runs of the same bench at the other corners gave 4.29 to 5.13 mV.
   * - R8
     - Noise of the reference diode reaches the sinks unfiltered.
     - minor
     - RC filter on the sink gates.
     - noise bench: 0.217 to 0.315 uA integrated over the corners, of which the loop's transistors and the two sinks give 79 nA (ss_cold) to 130 nA (ff_hot), 13 to 17 percent of the noise power. ngspice's summary does not itemize the poly resistors, so their share is not in that figure. Sink and loop noise at 100 MHz is 2.4 to 3.0 pA/rtHz per input at tt and the slow corners and 3.05 and 3.65 pA/rtHz at ff_cold and ff_hot, above the 3 pA/rtHz budget.
   * - R9
     - The DAC current in test mode lowers the input and leaves the input tail 35 mV above saturation at ss_cold.
     - minor
     - The headroom budget includes test mode.
     - dcshift bench in test mode at ss_cold: smallest margin 177 mV, on the input-stage tail.
   * - R10
     - Narrow RF resistors mismatch by about 2 percent, which turns the 100 uA sink bias into 2 uA of input offset.
     - minor
     - RF drawn at w of 5.73 um or more.
     - offset bench, open-loop run in test mode: one sigma of 4.3 to 5.8 uA against the 2.5 uA budget. Open, listed in signoff/pending as the row open_loop_offset.
   * - R11
     - The transient benches closed the CPU budget without margin.
     - minor
     - Maximum step of 5 ps while data runs and 20 ps in test mode, only measured nets saved, CPU time recorded.
     - The CPU time of every bench is recorded in the README.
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
     - stab bench: f_u of 176 kHz at tt and 133 to 310 kHz over the corners, held by the row offset_loop_fu.
   * - S3
     - The sequencer gave the tester no way to hold a DAC code, so the gain test at codes 4 and 11 was impossible.
     - serious
     - Inputs force_en and force_code hold test, dac_en and the DAC code while force_en is high.
     - selftest bench: the staircase is driven through these inputs and gives 2.27 kohm at tt, held by the row tester_gain.
   * - S4
     - The self-test started 100 ns after test rose, before the sink gates had settled, so a die with a cancelled chain offset could fail.
     - serious
     - WAIT is 32 cycles, eight of the sink-gate filter's slow-corner time constants (35.6 ns at ss_cold).
     - selftest and selftest_low benches start from a loop settled against a chain offset of +5.5 and -5.5 uA. A fixed comparator offset is applied only in the Icarus test, so that part of the case is listed in signoff/pending.
