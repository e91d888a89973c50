Design review
=============

The plan of moodsm was reviewed before design began, and again for the common-mode loop break
point. Each finding below was shown with a failing case and fixed in the plan or the circuit. The
last column names the test or run of this project that covers it. Runs are ``signoff run
signoff/moodsm.toml`` unless a unit test is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 pair with its gates at 0.5 V needs about 1.23 V of Vsg at ss, -40 C, so its
       source would sit at 1.73 V, above a 1.62 V supply. The same holds for the CMFB pair, the
       comparators and the bias diode.
     - Blocks every row at ss
     - Every PMOS pair near 0.5 V, and the bias PMOS, is pfet_01v8_lvt with its well on its source.
     - stab1, stab2 and startup print the tail margins at ss; every row runs at ss.
   * - R2
     - The DAC switch to vrefp has Vsg = vrefp = 1.0 V at every supply. A standard PMOS in a well
       at vdd is barely on at ss, -40 C and moves the DAC1 gain by about 1 %.
     - Blocks dc_error at ss
     - pfet_01v8_lvt in a well tied to vrefp, Ron under 0.1 % of Ru1 at ss, -40 C.
     - dc prints ron_ohm and ron_ru1_pct from a block run of dacsw at every corner; dc_error at ss.
   * - R3
     - int2's output peaks between samples when the Rz step adds to the ramp (1.56 Vq at tt, up
       to 1.98 Vq at ff). With Vq = 0.5 V that is beyond the op-amp swing.
     - Costs SNDR margin at ff
     - Vq = 0.25 V (taps at VCM +- n/28 V), swing budgeted as the peak between samples.
     - sine prints int1_peak_v and int2_peak_v. Clipping in the model comes with the model.
   * - R4
     - The noise and stability decks have no DC operating point: C1 and C2 block DC and a 7-unit
       DAC has no zero code, so op-amp 1 rails.
     - Blocks noise and the four stability rows
     - Each deck balances the static code with its input, holds both op-amps with a bench-only
       servo below 1 Hz through the cell ports, and prints no figure when an output is more than
       20 mV off zero.
     - noise, stab1 and stab2 print x1_mv and x2_mv.
   * - R5
     - A 128-cycle plain mean moves in steps of 0.22 % FS. Two runs 0.02 % FS apart gave plain
       means 0.67 % apart, over the model_agreement limit with no modelling error.
     - Can fail model_agreement by chance
     - Model and transistors are compared on the charge-balanced mean. dc_error keeps the plain
       mean and budgets 0.45 % for the window.
     - tests/test_measure.py (two streams of the ideal loop, plain means 0.67 % apart,
       charge-balanced means within 0.01 % of their inputs); dc prints both means.
   * - R6
     - With the coefficients scaled by d = 1.15, SQNR at ss (RC 1.22 times nominal) is 86 dB,
       under the 87 dB budget.
     - Costs margin
     - d = 1.10, still stable at RC = 0.70.
     - Model sndr at ss, with the model.
   * - R7
     - The DC error terms added to 0.8 % FS, not the 0.5 % budgeted (1 mV sigma of offset with a
       noise gain of 2 is 0.6 % at 3 sigma).
     - Costs dc_error_mismatch margin
     - Offset 0.5 mV sigma (large input pair), Ron under 0.1 % of Ru1, window term budgeted.
     - dc_error_mismatch.
   * - R8
     - The DWA spur sits near the noise floor of a 65536-point record, so the stretch row's 20 dB
       can miss on some samples for reasons of measurement.
     - Stretch only
     - The thermometer comparison may use a longer record.
     - Model sfdr_gain_db, with the model.
   * - R9
     - d_cosim makes ngspice tighten its time steps, so the 6-minute CPU budget of a 160-cycle
       whole-modulator run was unproven.
     - Risk to CI time
     - Measured on the first whole-modulator deck.
     - dc prints cpu_s; the README records it.
   * - C1
     - The CMFB sense resistors and amplifier sit inside the op-amp, so the only break point was
       fbp/fbn. A common-mode probe there leaves the CMFB loop closed, and a CMFB loop with 20
       degrees of margin could pass the 45 degree row. A scratch copy of stab1 at tt that probed
       the common mode at fbp/fbn found a loop gain peaking at -26 dB with no crossover.
     - Hides a failing common-mode loop
     - The sense midpoint (sense) and the CMFB amplifier input (cmfb) are separate ports of
       int1, int2 and their op-amps. The modulator joins them; stab1 and stab2 break the
       common-mode loop there with Tian's method.
     - cm_pm_opamp1 and cm_pm_opamp2 (at tt, a 7.6 MHz crossover and 69.5 degrees for op-amp 1).
