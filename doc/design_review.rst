Design review
=============

The plan of moodsm was reviewed before design began, again for the common-mode loop break
point, and once more after the first whole-modulator landing (L1 to L5); X1 to X5 are the cases
that failed at the crossed corners (doc/crossed_corners.md), and F1 and F2 were found when the
logic went through the stock flow. S6, S12 and S15 come from the review of the signed-off
design, H1 to H4 were found while mending S15, and T1 to T5 come from the review after
the harmonic fix. Each finding below was shown with a
failing case and fixed in the plan or the circuit, or, where the Fix column says so, listed on
signoff/pending. The last column names the test or run of this project that covers it. Runs are
``signoff run signoff/moodsm.toml`` unless a unit test or another run is named.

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
     - sine prints int1_peak_v and int2_peak_v. The model clips each integrator at its op-amp's
       swing, measured in the model's block runs as the output where a ramp into saturation has
       slowed by 1 % (int2 0.66 V differential at tt, 0.48 V at ff, .ci/run on d57f248). The
       model bench prints x2_peak_v and swing2_v; sndr at ff is 86.4 dB.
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
       charge-balanced means within 0.01 % of their inputs); dc prints both means for the
       transistors and for the model, and model_gap_pct from the charge-balanced ones.
   * - R6
     - With the coefficients scaled by d = 1.15, SQNR at ss (RC 1.22 times nominal) is 86 dB,
       under the 87 dB budget.
     - Costs margin
     - d = 1.10, still stable at RC = 0.70.
     - Model sndr at ss (82.87 dB with noise, .ci/run on d57f248). ``make model-sweep`` runs
       the model over d and RC from nominal parameters (doc/model_sweep.md): with the op-amps' gain-bandwidth held at
       40 and 60 MHz, SQNR is 86.3 dB at RC 1.22, under the 87 dB budget.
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
     - Model sfdr_gain_db over ten mismatch samples, from 262144-point records of both orders:
       -4.93 to 14.29 dB (.ci/run on d57f248), because thermometer order already reaches 81 to
       93 dBc with the drawn array, and the units' mean edge charge (H2) and the quantizer's
       threshold errors set the rotated DAC's largest spur (doc/notes/model-sfdr-gain-stretch.md);
       listed on signoff/pending.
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
   * - L1
     - The startup bench quit without a figure when a bias current ended under half of its 10 uA
       design value, so a bias that never starts was a bench error and not a failed row. The
       planted start-up fault was a listed miss at tt and ss.
     - Hides a start-up failure
     - A dead bias now prints settle_us as the span simulated after the ramp (50 us) and the log
       says that the bias never started.
     - The bias_kick_gate fault, caught by bias_startup at tt, ss and ff.
   * - L2
     - The 160-cycle whole-modulator run took 324 to 409 s of CPU, and 908 to 966 s on a loaded
       machine of the same kind, so a 2-core machine would need about two hours for CI. The
       extracted int1 made the deck slower still (626 s at tt on the default solver).
     - Risk to every landing
     - The transient decks run on KLU with a 1 pC charge tolerance and a 4 ns step ceiling
       (doc/notes/sim-transient-cost.md). The means and the supply current stay within the
       spread that the chaotic code stream gives on the default solver.
     - ``make cpu-compare`` runs the dc bench at tt on the first landing's design, on the same
       design with the new options and on this one side by side; dc prints cpu_s. On 2026-12-21
       the ratios were 0.270 (options alone) and 0.470 (this design, int1 extracted); the README
       records them.
   * - L3
     - int2's outputs are kicked 0.17 V in common mode for 2 ns at each comparator reset, and
       whether a decision moves at a crossed corner was not shown.
     - May cost SNDR at a crossing
     - None at the comparator or op-amp 2: judged each against its own int2 output at the rising
       edge, the kicked runs' wrong decisions were off by 19.4 mV at most over the ten crossings,
       the buffered runs' by 32.8 mV, so the kick moves no decision beyond what the unkicked
       quantizer does. That scatter is over the 5 mV comparator budget and is X5.
     - The kick bench (benches/kick.py) in ``make crossed``; doc/crossed_corners.md, Kick on int2.
   * - L4
     - Op-amp 2's common-mode loop had 54.5 degrees at ff against 45, the least margin of the four
       loops, and the crossings were not run.
     - Margin
     - None needed: stab2 gives 53.9 degrees or more at the ten crossings (least at ss transistors
       with low resistors and capacitors, 1.98 V, 85 C), against the 50 asked for.
     - stab2 in ``make crossed``; cm_pm_opamp2 at tt, ss and ff in CI.
   * - L5
     - The ladder's resistor bodies were tied to vrefn, which is not the substrate net that a
       layout gives them, so LVS of a drawn ladder could not match.
     - Blocks a later layout
     - The ladder has a vss port for its resistor bodies and its wire loads.
     - The ladder netlist (build/netlist/ladder.spice) and every bench that instantiates it.
   * - X1
     - At ff transistors with low resistors, 1.62 V and 85 C, the switch to vrefn read 235.7 ohm
       against an Ru1 of 223.7 kOhm, 0.105 % where the DC-error budget allows 0.1 %.
     - Costs dc_error margin
     - M14 and M16 of dacsw from 5 to 7 um (doc/notes/crossed-dacsw-ron-ratio.md); 0.069 % there.
     - dacsw in ``make crossed``; dc prints ron_ru1_pct at tt, ss and ff.
   * - X2
     - At fs, 1.98 V, 85 C two decisions of one mismatch sample never reached q: the comparator's
       outputs rise only to about 1.1 V, under its inverters' 1.09 V trip point. In the modulator
       the same corner gave codes up to two low while int2 was clipped after reset.
     - Wrong codes
     - Inverters M23 to M26 skewed to trip at 0.60 to 0.90 V
       (doc/notes/crossed-comparator-output-swing.md).
     - The row comparator_decisions of sweeps/crossed.toml and wrong_outside of the kick bench,
       both in ``make crossed``.
   * - X3
     - The comparator offset RMS of one mismatch sample was 5.63 mV at fs, 1.98 V, 85 C and
       5.15 mV at ff transistors with high resistors, 1.98 V, 85 C, over the 5 mV budget.
     - Costs SNDR margin
     - The latch PMOS M15 and M16 from 10 x 0.35 to 20 x 0.7 um
       (doc/notes/crossed-comparator-offset-hot.md); 4.76 mV at most, with the 1 mV decision
       time up to 17.0 ns against 31.25.
     - The row comparator_offset of sweeps/crossed.toml in ``make crossed``.
   * - X4
     - The ladder taps sit up to 19.6 mV low in common mode at the decision (fs, 1.98 V, 85 C),
       over the 5 mV tap criterion at four crossings, because the comparators' charge returns
       through the ladder's 35 ns common-mode time constant. The threshold errors stay under
       0.7 mV.
     - Criterion missed
     - Not mended; listed on signoff/pending (crossed-ladder-tap-kick). The comparator bench sits
       on the same kicked ladder, so its offsets (X3) include the effect.
     - The ladder bench in ``make crossed`` (doc/notes/crossed-ladder-tap-kick.md).
   * - X5
     - In the modulator, decisions differ from the code that int2's output at the rising edge
       calls for by up to 19.4 mV with the comparators on int2 and 32.8 mV through bench
       buffers, against the 5 mV comparator budget.
     - May cost SNDR
     - Not mended; listed on signoff/pending (crossed-quantizer-scatter). The comparators decide
       over 9 to 17 ns (1 mV) while int2 ramps, and the taps carry the common-mode sawtooth of X4; the
       model must show what the scatter costs.
     - The kick bench in ``make crossed``; doc/crossed_corners.md, Kick on int2.
   * - F1
     - The routed logic needs up to 1.38 ns from the falling clock edge to its outputs at the slow
       corner (clock tree 0.59 ns, clock-to-output 0.78 ns), and the DAC switch up to 1.37 ns
       from sel to its outputs at the crossed corners. Added, they exceed the 2 ns of excess loop
       delay that the loop coefficients allow beyond T/2. The two figures come from different
       corners and were never simulated together.
     - Margin
     - The DAC units now retime sel on ckd (T1), so the logic's clock-to-output only has to
       settle before the next ckd. The delay from clk's fall to the units' current is 0.97,
       1.38 and 0.77 ns at tt, ss and ff and 1.37 ns at most at the crossed corners
       (doc/crossed_corners.md, Retimed DAC units), within the 2 ns beyond T/2.
     - dac_delay_ckd in ``signoff run signoff/dacsw.toml``; the model bench's DAC delay from its
       block runs; flow_setup_slack.
   * - F2
     - rst_n reaches every register of the logic without a synchroniser, and its source is
       asynchronous. The flow's input budget for it holds only if it is retimed to the rising
       edge outside the block.
     - Reset release may be missed by one cycle
     - No synchroniser is added. The datasheet's port table requires rst_n synchronous to clk,
       settled within 20 ns of a rising edge, which is the input delay that the flow's
       constraints give it.
     - flow_setup_slack and flow_hold_slack with that input delay; the reset test in Icarus
       shows no unknown output after the first reset edge.
   * - S6
     - The sign-off transients (KLU, 1 pC charge tolerance, 4 ns ceiling) were never put side by
       side with tighter settings on a dynamic figure. The kick bench reads int2 at the clock
       source's edge, about 4.25 ns before the comparators sample at ss, and its solver made
       decisions non-monotonic by about 9 mV in a ramp deck.
     - A wrong figure
     - Side-by-side runs of the whole modulator (doc/notes/sim-dac-edge-steps.md): the 1 pC
       tolerance over-reads the charge of each DAC1 edge by 1.15 to 2.5 times, because the steps
       grow past the settling of the unit resistors' segments. The harmonics bench and make
       spectrum run with ngspice's default charge tolerance; dc and sine keep the 1 pC one, whose
       error there is an offset of about 0.03 % FS. The kick bench is not reworked, and its
       scatter figures stay on signoff/pending (crossed-quantizer-scatter) marked as mostly the
       bench's.
     - The harmonics bench at tt, ss and ff (``make harmonics-corners``, doc/harmonics.md),
       whose transistor harmonics follow the model's within -88.3 dBc in band at ss and ff on
       the retimed circuit (tt is listed on signoff/pending, harmonics-tt-inverted-half); the
       side-by-side runs in the note.
   * - S12
     - model_agreement compares DC means only. A model with Rz halved and both GBWs divided by
       three still agreed within 0.095 % FS while its SNDR fell by 6.5 dB.
     - The model's SNDR and SFDR are never compared with the transistors
     - The harmonics bench runs a transistor sine and the model on the same stimulus at every
       corner. model_harmonics holds the largest harmonic by which they differ to -85 dBc, and
       model_noise_shaping holds their shaped noise at 1 to 4 and 4 to 8 MHz within 2 dB, a
       figure that follows the loop's noise transfer function.
     - model_harmonics and model_noise_shaping in ``make harmonics-corners`` (doc/harmonics.md:
       noise gaps 0.91, 0.43 and 0.97 dB at tt, ss and ff on the retimed circuit). In CI,
       tests/test_model_agreement.py holds the model to the recorded runs at tt, ss and ff with
       the same limits; the planted fault model_rz_halved (Rz halved in the model) fails it by
       7.1, 4.8 and 15.4 dB at tt, ss and ff.
   * - S15
     - A 4096-cycle transistor sine at -3 dBFS read SNDR 70.3 dB (HD2 -72 dBc) at tt, 67.5 dB
       (HD2 -69 dBc) at ss and 77.4 dB (HD4 -81 dBc) at ff; the model gave 81.6 to 88.7 dB. The
       sndr and sfdr rows were met only on the model.
     - Fails the main figure
     - The cause is the DAC switch cell (H1 below) together with the solver (S6). The cell is
       mended, the remaining edge charge of each DAC unit is a model parameter from a block run
       at the same corner, and the harmonics row holds HD2 and HD3 of a transistor sine to
       -85 dBc: -98.7, -92.8 and -97.5 dBc at tt, ss and ff before the retiming of T1, and -90.2
       and -101.3 dBc at ss and ff after it, while tt then read -50.1 dBc from a part of its
       inverted half that is not explained (signoff/pending, harmonics-tt-inverted-half). No
       coherent transistor spectrum of the mended circuit exists yet: ``make spectrum`` needs about 24,000 s of CPU a corner and
       was stopped (signoff/pending, make-spectrum).
     - ``make harmonics-corners`` (doc/harmonics.md); in CI, the recorded runs through
       tests/test_model_agreement.py and tools/harmonics_cases.py, which fails when the circuit
       differs from the one recorded.
   * - H1
     - dacsw drove its op output through three inverter stages from sel and its on output through
       two, so the two edges of op - on were not mirror images and every edge of a unit left
       charge of one sign on the virtual ground: 70 aC at tt, 129 aC at ss. With rotation the
       number of toggling units is an even function of the signal, so this came out as HD2
       (-78.5 dBc in the model at tt).
     - Fails sndr and sfdr on transistors
     - M3 and M4 of dacsw (the sel_buf inverter) from 1 and 2 um to 0.55 and 0.9 um, so that its
       skew cancels twice that of sel_n at every process skew: 2, 6 and 2 aC at tt, ss and ff
       (doc/notes/hunt-dac-edge-charge.md). The DAC block run measures each unit's charge and the
       model adds it at each edge (isi1_0 to isi1_6, isi2).
     - ``make harmonics-corners``, which prints each unit's charge from its block run (isi1_0_c
       to isi1_6_c, isi2_c); the model bench's block runs measure it at every corner in CI;
       tests/test_model.py checks that the model adds the charge of each unit.
   * - H2
     - With the kit's mismatch a single DAC1 unit's edge charge ranges from -107 to +98 aC. In
       the model with ten samples' charges at tt, HD2 reads -83.6 dBc in one sample.
     - Misses -85 dBc of HD2 in one sample of ten; the sfdr and sndr limits hold
     - Mended by the retiming of T1: sigma 4.2, 6.4 and 3.8 aC a unit over ten samples at tt, ss
       and ff on the schematic (``signoff run signoff/dacsw.toml``).
     - T1.
   * - H3
     - The DAC switches' sel comes from XSPICE bridges with equal rise and fall. A logic output
       whose edges differ by a few ps adds an edge charge of the H1 kind.
     - May cost HD2
     - Mended by the retiming of T1; see T2.
     - T2.
   * - H4
     - The harmonics bench needs the default charge tolerance, which takes about 2.7 times the
       time points of the sign-off settings: the two halves took 7,461, 7,747 and 6,850 s of CPU
       at tt, ss and ff (make harmonics-corners), and 5,467, 6,112 and 5,187 s on the retimed
       circuit, where the whole of CI should take under 9,000 s.
     - CI time
     - The bench records 1,152 cycles as two half records side by side, the tone plain and
       inverted, read together by one fit, so that its wall time is that of one 640-cycle run.
       Its CPU is not cut: three cheaper solver settings were tried and each was wrong by
       several dB (doc/notes/sim-dac-edge-steps.md). So CI does not rerun it: it holds the model
       to the recorded runs of ``make harmonics-corners``, pinned to the circuit by a digest.
       Listed on signoff/pending (harmonics-in-ci).
     - .ci/run prints its CPU (GNU time); the README records it.
   * - T1
     - The mended cell cancelled its edge charge only at nominal. With the kit's mismatch a DAC1
       unit's symmetric edge charge ranged from -85 to +116 aC at tt (sigma about 45 aC), and one
       of ten model samples read HD2 -83.6 dBc. The timing devices were near minimum size, and
       mismatch ran at tt only.
     - Costs the harmonics budget over mismatch
     - dacsw retimes sel in a master-slave latch on ckd, a DAC phase from clkgen. The slave's
       complementary outputs drive both switch sides through the same gates, NAND(ckm, q) to the
       PMOS and NOR(ckmb, q) to the NMOS, so the two sides are mirror images by construction. ckm,
       shared by all fourteen units, opens every switch while ckd moves the latches and closes
       them together (doc/notes/dacsw-retime.md). On the schematic a DAC1 unit's symmetric edge
       charge is at most 3.0 aC without mismatch, and sigma 4.2, 6.4 and 3.8 aC a unit over ten
       samples at tt, ss and ff (21.95 aC at worst, ss), against 25 aC. The model bench's ten
       samples at each corner read the largest in-band harmonic at -94.26, -84.75 and -101.6 dBc
       at tt, ss and ff. At ss it is HD5 of one sample, the model's own odd-harmonic pattern
       there, and it misses -85 dBc (signoff/pending, moodsm:spec:harmonics_samples).
     - ``signoff run signoff/dacsw.toml`` (dac_edge_nominal; the locked dac_edge_charge over ten
       samples at tt, ss and ff, on the schematic until dacsw is drawn); harmonics_samples,
       sndr_samples and sfdr_samples of the model bench at every corner.
   * - T2
     - The switches' sel came from bridges with equal edges. The kit's dfxtp_1 at tt has
       clock-to-Q rise 4 to 24 ps slower than fall, and selects whose rising edges came 25 ps late
       gave HD2 -72.9 dBc at tt on the modulator, against -103 dBc with equal edges.
     - Fails the sfdr limit with real logic
     - The retiming of T1. sel only has to settle before ckd falls, and the logic is clocked by
       ckd, so its clock-to-output no longer adds to the loop delay. In the dac_sel deck a DAC1
       unit's charge moves by 0.08 aC at most when sel comes from the kit's dfxtp_1 with 9 fF or
       has rise and fall 25 ps apart. On the modulator at tt, selects with 25 ps late rising edges
       read HD2 -50.1 dBc, as the run with equal edges does, but both figures are set by a part
       of tt's inverted half that the default solver makes (T5; signoff/pending,
       harmonics-tt-inverted-half), so the 3 dB comparison is not shown on the modulator
       (harmonics-skew-modulator).
     - dac_sel_edge in ``signoff run signoff/dacsw.toml``; ``make harmonics-skew``
       (doc/harmonics.md).
   * - T3
     - The model agreement compared harmonic magnitudes against the -85 dBc that the transistors
       meet, so a model without the edge charge passed it.
     - The model's edge charge was unchecked
     - The agreement compares complex amplitudes. A recorded case of a cell variant whose op-side
       make device is half width (tests/cases/dacsw_op_make_half.patch, -71.1 aC a DAC1 unit at
       tt) holds the model to a large edge charge.
     - The planted fault model_no_edge_charge (the model without the edge charge), caught by
       tests/test_model_agreement.py against tests/cases/harmonics_variant_tt.json
       (``make harmonics-variant``).
   * - T4
     - The recorded runs' digest left out the corner header, the kit's model files and the
       simulator's version, and hashed the tree at recording time rather than the run's decks.
     - A changed kit or corner would pass against old runs
     - The digest is computed from the run folder's own decks and covers the cells, the header,
       every kit file that the header includes, the modulator, the decks and ngspice's version.
       ``make harmonics-corners`` was rerun on the retimed circuit and its cases recorded again.
     - tools/harmonics_cases.py in CI.
   * - T5
     - The harmonics decks' solver was chosen because it matched the model, and no run showed the
       figures converged.
     - The figures the model is held to may be the solver's
     - Not done in full. The tight run needs about 400 minutes and was not run to the end. A
       rerun of tt's inverted half to 30 us with its settings shows that the default solver
       makes the part of that half which sets tt's harmonics on the retimed circuit (HD2 -50.1
       dBc), so at tt the recorded figures are the solver's (signoff/pending, harmonics-tight,
       harmonics-tt-inverted-half).
     - ``make harmonics-tight`` (doc/harmonics.md).
