# Harmonics on transistors

The sndr and sfdr rows are judged on the model, so a transistor-level sine holds the harmonics
that the circuit makes and the model is compared with it on the same stimulus (S12 and S15 in
doc/design_review.rst). Two runs serve:

- The harmonics bench (benches/harmonics.py in sweeps/harmonics.toml, `make harmonics-corners`
  at tt, ss and ff). Two whole-modulator runs side by side, each 64 settling and 576 recorded
  cycles of a -3 dBFS tone at 27.34 kHz, the second with the tone inverted so that it reads the
  tone half a period later. One least-squares fit of the two records after a 150 kHz low-pass
  (each record its own DC and ramp, shared harmonics) gives HD2 to HD5, and the power at 1 to 4
  and 4 to 8 MHz gives the loop's noise shaping. The model runs the same two records, noiseless, from the same
  corner's block runs.
- `make spectrum`: 64 settling and 4096 recorded cycles, one coherent record, read by its
  spectrum (SNDR, SFDR, HD2 to HD5), beside the model with and without its noise.

CI does not rerun the transistors (about 5,500 to 7,500 s of CPU a corner). `make harmonics-case`
keeps each corner's transistor codes and block-run parameters in tests/cases/harmonics_CORNER.json
with a digest of the run, taken from the run folder's own decks: the cells as signoff assembled
them, the corner header and every kit file that it includes, the modulator, the rig, the rotation
logic, the bench's decks and ngspice's version. `make harmonics-variant` does the same at tt for a
copy of the tree with a cell variant applied (tests/cases/harmonics_variant_tt.json, with its
patch). In CI, tests/test_model_agreement.py reruns the model on each case and holds HD2 and HD3
of the recorded transistors to -85 dBc, the largest difference of the model's in-band harmonics
from theirs, taken as complex amplitudes referred to the fundamental's phase, to -85 dBc, and its
shaped noise to within 2 dB. tools/harmonics_cases.py prints the table below from the cases and
fails when a digest differs from the circuit that CI signs off.

Both use KLU with ngspice's default charge tolerance and a 4 ns ceiling: the sign-off transients'
1 pC tolerance over-reads the charge of each DAC edge (doc/notes/sim-dac-edge-steps.md). int1 is
extracted, every other cell is from its schematic.

## make harmonics-corners on the retimed circuit, 2026-12-22

Run on commit 3f171e1 (the DAC units retimed at their switches) in a worktree of its own, with
`make harmonics-skew` and `make harmonics-variant` beside it and up to four other ngspice runs on
8 cores. It took 1 h 15 min. tests/cases/harmonics_tt.json, _ss and _ff are this run.

| Figure | tt transistors | tt model | ss transistors | ss model | ff transistors | ff model |
|---|---|---|---|---|---|---|
| HD2 (dBc) | -50.1 | -106.6 | -102.8 | -97.4 | -109.3 | -112.0 |
| HD3 (dBc) | -54.1 | -93.9 | -90.2 | -92.7 | -101.3 | -102.3 |
| HD4 (dBc) | -59.6 | -91.7 | -98.3 | -99.9 | -118.2 | -94.5 |
| HD5 (dBc), out of band | -65.5 | -99.2 | -93.2 | -85.3 | -98.2 | -96.6 |
| SNDR of the fit, to 150 kHz (dB) | 46.7 | 81.9 | 77.5 | 76.5 | 84.2 | 86.3 |
| Noise 1 to 4 MHz (dB) | 1.3 | 0.7 | -0.5 | -0.7 | 4.8 | 4.0 |
| Noise 4 to 8 MHz (dB) | 7.0 | 7.9 | 7.3 | 7.7 | 9.0 | 10.0 |
| Largest in-band complex harmonic gap (dBc) | -50.1 | | -88.3 | | -94.2 | |
| Noise-shaping gap (dB) | 0.91 | | 0.43 | | 0.97 | |
| CPU of the two transistor runs (s) | 5,467 | | 6,112 | | 5,187 | |
| CPU of the block runs (s) | 89 | | 83 | | 60 | |

The block runs measured a symmetric edge charge of -3.0, -2.1 and -1.9 aC a DAC1 unit and -2.1,
-1.8 and -2.0 aC a DAC2 unit at tt, ss and ff, as the model's isi parameters carry them.

- At ss and ff HD2 and HD3 are at or below -90.2 dBc, and the model follows the transistors
  within -88.3 dBc. The noise shaping now agrees within 1 dB at every corner, ff included.
- At tt the fit reads HD2 -50.1 dBc. The plain half is a clean sine: fitted alone after the
  filter, with its own DC and ramp, it leaves a residual of 4e-5 FS. The inverted half parts from
  the same sine by up to 0.0106 FS between record cycles 245 and 387, near the tone's positive
  peak, and the two-half fit puts that into its harmonics. Two reruns of the inverted half from
  16 to 30 us with probes reproduced every code. In them every DAC unit's slave latch took its
  select at every ckd fall, every comparator decided as int2's output at the edge calls for,
  within 1.4 mV of a threshold, and the DAC1 units' output voltages integrated over each period
  matched their states within 0.003 V a period on average over every microsecond. In the same
  stretch int2's virtual ground swings down to -64 mV differential, against -26 mV before 19 us, and
  int2's outputs reach 0.11 V single-ended about a common mode of 0.39 V. A third rerun of the
  inverted half to 30 us with the tight solver of `make harmonics-tight` (reltol 1e-4, 1 ns
  ceiling, 5,129 s of CPU) follows the default run's codes to record cycle 198, then parts from
  them, and over record cycles 63 to 348 its filtered output stays within 0.0010 FS of the sine,
  against 0.0106 FS with the default solver. So the part is the default solver's and not the
  circuit's. The whole tight run, which would give tt's figures, was not made, and the recorded
  tt case stays the default solver's run (signoff/pending, harmonics-tt-inverted-half). CI holds
  tt's transistor harmonics and harmonic gap as expected failures.
- With the edge charge of the retimed units at 2 to 3 aC, the model's odd harmonics at ss are
  again the largest part of its in-band gap (model HD5 -85.3 against -93.2 dBc;
  signoff/pending, model-odd-harmonics-ss).

### Selects with late rising edges, make harmonics-skew

The same bench at tt with the select bridges' rise at 0.15 ns against a 0.1 ns fall, so that the
rising edges cross their midpoint 25 ps late. It read HD2 -50.1, HD3 -53.8 dBc, noise gap 0.7 dB
(5,319 s of CPU), the same as the equal-edge run, because the same part of the inverted half
appears at record cycles 253 to 387. The codes of both halves differ from the equal-edge run's in
79 and 167 of 576 cycles, as a change of a few aC on each edge is expected to make. The comparison
within 3 dB that the retiming asks for is therefore not shown on the modulator (signoff/pending,
harmonics-skew-modulator). On the cell the dac_sel deck shows the charge independent of sel's
edges to 0.08 aC.

### Cell variant, make harmonics-variant

tests/cases/dacsw_op_make_half.patch halves the op side's make device (M29, 4 um in place of 8 um),
which gives 71.1 aC a DAC1 unit at tt. On the modulator at tt the transistors read HD2 -76.1 dBc
and the model -78.3 dBc, with a complex harmonic gap of -88.4 dBc and a noise gap of 0.81 dB
(5,453 s of CPU). The planted fault model_no_edge_charge drops the edge charge from the model and
fails against this case with a gap of -76.2 dBc.

### Tight solver, make harmonics-tight

Not run to the end: at about three times the default run's CPU it needs about 400 minutes of wall
time. The rerun of tt's inverted half to 30 us with its settings, above, shows that the default
solver makes the part of tt's inverted half that sets tt's figures. No run shows whether the
figures at ss and ff have converged (signoff/pending, harmonics-tight).

## make harmonics-corners, 2026-12-21, before the retiming

Run with benches/harmonics.py as committed with this file, before the harmonic gap was limited to
the band, when the bench still stood in signoff/moodsm.toml (same cells and library as
sweeps/harmonics.toml): `signoff sim signoff/moodsm.toml harmonics --corner tt,ss,ff -j 3` on 8
cores, with three other ngspice runs on the machine for its first 40 minutes. It took 1 h 13 min
and 22,537 s of CPU in all (GNU time). The cases recorded from this run were replaced by those of the run above.

| Figure | tt transistors | tt model | ss transistors | ss model | ff transistors | ff model |
|---|---|---|---|---|---|---|
| HD2 (dBc) | -105.7 | -101.7 | -99.8 | -95.0 | -101.5 | -108.5 |
| HD3 (dBc) | -98.7 | -95.5 | -92.8 | -90.5 | -97.5 | -118.9 |
| HD4 (dBc) | -93.1 | -97.1 | -100.5 | -110.8 | -98.0 | -103.1 |
| HD5 (dBc), 137 kHz, out of band | -87.4 | -99.8 | -96.3 | -81.8 | -88.9 | -97.3 |
| SNDR of the fit, to 150 kHz (dB) | 80.2 | 81.5 | 79.2 | 75.7 | 83.3 | 87.2 |
| Noise 1 to 4 MHz (dB) | 1.8 | 2.3 | -0.0 | -0.6 | 6.4 | 3.6 |
| Noise 4 to 8 MHz (dB) | 7.1 | 7.6 | 7.0 | 7.4 | 7.8 | 10.5 |
| Largest in-band harmonic gap (dBc) | -101.9 | | -102.4 | | -98.2 | |
| Noise-shaping gap (dB) | 0.57 | | 0.56 | | 2.82 | |
| CPU of the two transistor runs (s) | 7,461 | | 7,747 | | 6,850 | |
| CPU of the block runs (s) | 167 | | 181 | | 135 | |

The edge charge that the block runs measured on each DAC unit, and the model used, was -0.017 aC
(DAC1) and -0.79 aC (DAC2) at tt, -5.9 and -4.7 aC at ss, and 6.2 and 3.1 aC at ff.

The run printed the harmonic gap over HD2 to HD5 (-89.8, -83.7 and -93.1 dBc). HD5 of 27.34 kHz
lies outside the 125 kHz band and, at ss, is where the model and the transistors part most; the
bench now compares the in-band harmonics only, and the gaps in the table were computed afterwards
from the same run's recorded transistor and model codes with moodsm/harmonics.py as committed;
tools/harmonics_cases.py in CI prints the same figures from the cases.

What the table says:

- HD2 and HD3 on the transistors are at or below -92.8 dBc at every corner (ss worst), against
  HD2 of -72 and -69 dBc at tt and ss before the DAC switch was mended
  (doc/notes/hunt-dac-edge-charge.md). The harmonics row's -85 dBc holds with 7.8 dB to spare.
- The model's in-band harmonics follow the transistors' within -98 dBc. At ss the model has odd
  harmonics that the transistors lack (a 4096-cycle noiseless model spectrum at the same
  parameters reads HD3 -88.1 and HD5 -82.4 dBc), so it is pessimistic there. They are not a
  smooth nonlinearity: HD5 moves to between -86 and -93 dBc when any one of the DAC delay, C1, R2
  or C2 takes its tt value, and to -99.2 dBc with all of ss's resistors and capacitors at tt, so
  they are patterns of the 3-bit quantization at ss's loop coefficients, which small differences
  between the model and the transistors move (scratch model runs; signoff/pending,
  model-odd-harmonics-ss).
- The model's noise shaping follows the transistors' within 0.6 dB at tt and ss, but at ff it
  parts by 2.8 dB, against the model_noise_shaping row's 2 dB: the transistors put 2.8 dB more
  noise at 1 to 4 MHz and 2.6 dB less at 4 to 8 MHz. Single changes of the model's parameters at
  ff (DAC delay to 1.5 and 2 ns, Rz by 0.9 and 0.8, either GBW halved, a2 by a quarter, C2 or R2
  up 10 %) each move one band or move both the same way, and none gives that shape. The cause is
  not found. On the retimed circuit the noise shaping agrees within 1 dB at ff (above).
- The fit's SNDR counts noise up to 150 kHz and reads 7 to 10 dB under a spectrum's in-band
  figure (the model's noiseless 4096-cycle spectra at the same parameters give 91.5, 85.1 and
  94.2 dB where the fit gives 81.5, 75.7 and 87.2). It compares records of one length only; no
  transistor SNDR of the mended circuit is measured yet (make spectrum, below).

## make spectrum, 2026-12-21

Started at tt, ss and ff on commit c022092 and stopped after about 2,500 s of CPU a corner, when
the harmonics bench had shown the cost: about 5.8 s of CPU a cycle, so about 24,000 s a corner
for 4,160 cycles. No figure was produced. The transistor SNDR and SFDR from a coherent spectrum
of the mended circuit stay open (signoff/pending, make-spectrum).

The spectrum before the mend, with the sign-off transients' solver settings, is S15 in
doc/design_review.rst.
