Design review
=============

The plan was reviewed twice before any circuit existed, by reading the specification and the plan and working concrete cases through them by hand. Every finding below was folded into the design. The last column names the run that covers the finding and what that run showed. Runs are named by bench and corner as ``signoff sim signoff/pyrtia.toml BENCH --corner CORNER`` unless stated otherwise.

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
     - PENDING
   * - R2
     - The input pair sized for high gain loads each input with about 420 fF, which takes the bandwidth below 600 MHz at ss_hot.
     - serious
     - 0.7 mA a side, a pair of about 100 um, a 450 ohm load and RF of 1.2 to 1.5 kohm, with C_gs and C_gd across RF in the budget.
     - PENDING
   * - R3
     - Every gain is gm times R with tails from a fixed reference, so the transimpedance falls about 7 dB from tt to ff_hot.
     - serious
     - tia_post and tia_buffer take their tails from a constant-gm reference on res_high_po, which has a start-up circuit.
     - PENDING
   * - R4
     - The OTA output window is referred to vdd and the sink gates to ground, so no control window holds across the corners.
     - serious
     - The integrator drives a PMOS copy of the OTA mirror device, and NMOS mirrors form the two sink currents from I_ctl and I_ref.
     - PENDING
   * - R5
     - The integrating capacitor comes out at 185 to 390 pF.
     - serious
     - OTA gm and the control gain are chosen together for about 10 pF of MIM, with a loop gain of at least 30 dB.
     - PENDING
   * - R6
     - An OTA offset of 2.5 mV sigma leaves no room for the 30-sample statistic and the systematic term.
     - serious
     - OTA input pair of about 13 um2 and mirror of about 20 um2 for sigma of 1.8 mV or less, systematic term counted.
     - PENDING
   * - R7
     - A 15 mV comparator offset is 7 LSB at ff_hot, so one order clips at code 0.
     - serious
     - Comparator offset of 6 mV or less at 3 sigma, and the LSB stated per corner.
     - PENDING
   * - R8
     - Noise of the reference diode reaches the sinks unfiltered.
     - minor
     - RC filter on the sink gates.
     - PENDING
   * - R9
     - The DAC current in test mode lowers the input and leaves the input tail 35 mV above saturation at ss_cold.
     - minor
     - The headroom budget includes test mode.
     - PENDING
   * - R10
     - Narrow RF resistors mismatch by about 2 percent, which turns the 100 uA sink bias into 2 uA of input offset.
     - minor
     - RF drawn at w of 5.73 um or more.
     - PENDING
   * - R11
     - The transient benches closed the CPU budget without margin.
     - minor
     - Maximum step of 5 ps while data runs and 20 ps in test mode, only measured nets saved, CPU time recorded.
     - PENDING
   * - R12
     - The headroom text placed the RF gap at the wrong input level.
     - minor
     - Text corrected: the gap is at the 400 uA overload peak, where the pair stays saturated.
     - PENDING
