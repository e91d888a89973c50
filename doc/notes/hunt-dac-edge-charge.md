# Second harmonic from the DAC1 unit's edges

A 4096-cycle transistor sine (-3 dBFS on bin 7, int1 extracted) read HD2 -72 dBc at tt and -69 dBc
at ss, and the model had no such harmonic. Short runs of 64 settling and 1024 recorded cycles at
27.34 kHz, read by a least-squares fit after a 150 kHz low-pass, found the cause in the DAC switch
cell.

## Cause

Each dacsw drives its op output through three inverter stages from sel (sel_n, sel_buf and the gate
drivers) and its on output through two (sel_n and the gate drivers). A 0 to 1 edge and a 1 to 0
edge of op - on were therefore not mirror images: the rise and fall skew of the first inverter
counted twice on one edge and not at all on the other. Every edge of a unit left charge of one sign
on the virtual ground, whichever way it went. With rotation, the number of DAC1 units that toggle in
a cycle is min(k[n-1] + k[n], 14 - k[n-1] - k[n]), an even function of the signal, so the charge
comes out as HD2 (and HD4) and as noise that no loop filter shapes.

A deck of one dacsw driving two DAC1 units into ideal 0.5 V virtual grounds, toggled every period
and compared with static units (5 ps step, default tolerances), read per edge:

| Corner | Edge charge (C) | Equivalent time of the unit current |
|---|---|---|
| tt | 7.0e-17 | 8.8 ps |
| ss | 1.29e-16 | 17.9 ps |
| ff | 6.0e-17 | 6.7 ps |

The model with 7.0e-17 C on every DAC1 edge gave HD2 -78.5 dBc and SNDR 78 dB at tt over 65536
points, against 90 dB without it. The modulator with the switch cells replaced by ideal, mirror-image
switches with break-before-make (diagnostic only) read HD2 -106.9 dBc at tt, -102.2 dBc at ss and
-106.5 dBc at ff, so nothing else in the loop makes a second harmonic near the limit. With ideal
switches that overlap instead, HD3 rose to -83 dBc at tt from the crowbar current through the
references; the cell's break-before-make keeps this out.

## Fix

The inverter that makes sel_buf (M3, M4 in cells/dacsw.sch) is made about twice as slow as the one
that makes sel_n, with the same PMOS to NMOS ratio (0.55 and 0.9 um in place of 1 and 2 um). The
skew of sel_buf then cancels twice that of sel_n on both edges, and it does so at every process
skew, because both inverters move together. The same deck read 2e-18, 6e-18 and 2e-18 C per edge at
tt, ss and ff, and the select-to-output delay rose by about 40 ps (1.45 ns at ss).

The sel edges come from an XSPICE bridge with equal 0.1 ns rise and fall times. A real logic output
whose rise and fall delays differ by a few ps would put back a charge of the same kind, which the
cell cannot tell from its own skew. This was listed on signoff/pending (dac-sel-edge-skew) until the units were retimed at their
switches (doc/notes/dacsw-retime.md).

## Runs of the hunt

Each run is the whole modulator at -3 dBFS, 27.34 kHz, 64 settling and 1024 recorded cycles, int1
extracted, read by the fit; one change a run. "sign-off" is KLU with a 1 pC charge tolerance and a
4 ns ceiling, which over-reads edge charge (doc/notes/sim-dac-edge-steps.md), so its figures only
tell large differences apart. Ideal switches were diagnostic decks only. CPU is of one core.

| Run | Change | Corner | Solver | HD2 | HD3 | HD4 | SNDR, fit (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| base_tt | none, old dacsw | tt | sign-off | -72.5 | -94.4 | -92.7 | 71.8 | 1899 |
| s_tt_pert | 1 nA into inp, to move the time points | tt | sign-off | -72.5 | -94.4 | -96.4 | 72.0 | 2509 |
| s_tt_1n | 1 ns ceiling | tt | sign-off, 1 ns | -72.7 | -94.5 | -89.3 | 71.9 | 2813 |
| s_tt_chg13 | charge tolerance 1e-13 C | tt | 1e-13 C | -81.4 | -88.4 | -88.5 | 77.3 | 3979 |
| s_tt_klu | default charge tolerance | tt | default | -79.1 | -102.2 | -91.9 | 77.3 | 6647 |
| o_ideal_tt | DAC switches ideal, overlapping | tt | sign-off | -105.5 | -83.2 | -97.0 | 78.0 | 1219 |
| o_crowbar_stiffref_tt | the same, references without their 5 ohm | tt | sign-off | -103.0 | -99.6 | -94.3 | 82.1 | 1981 |
| o_bbm_tt | DAC switches ideal, break-before-make | tt | sign-off | -106.9 | -107.8 | -91.1 | 81.4 | 1645 |
| o_bbm_ss | the same | ss | sign-off | -102.2 | -107.7 | -99.7 | 76.8 | 1871 |
| o_bbm_ff | the same | ff | sign-off | -106.5 | -100.1 | -104.1 | 84.9 | 1665 |
| o_base_ff | none, old dacsw | ff | sign-off | -101.2 | -88.3 | -81.7 | 79.3 | 2229 |
| o_dac1real_ff | only DAC1's switches real | ff | sign-off | -81.0 | -94.8 | -91.4 | 79.1 | 1985 |
| o_dac2real_ff | only DAC2's switches real | ff | sign-off | -103.7 | -96.5 | -101.8 | 84.4 | 2044 |
| o_stiffsupply_ff | supply without its 0.5 ohm | ff | sign-off | -95.5 | -89.9 | -84.4 | 80.4 | 2330 |
| d_tt | new dacsw | tt | sign-off | -89.2 | -98.6 | -99.8 | 79.3 | 2616 |
| d_ss | new dacsw | ss | sign-off | -81.8 | -98.7 | -87.1 | 75.8 | 2776 |
| d_ss_int1sch | new dacsw, int1 from its schematic | ss | sign-off | -83.5 | -89.5 | -91.7 | 76.8 | 2308 |
| d_tt_chg13 | new dacsw | tt | 1e-13 C | -101.8 | -99.2 | -103.5 | 82.2 | 3714 |
| d_ss_chg13 | new dacsw | ss | 1e-13 C | -93.7 | -91.9 | -84.2 | 75.9 | 3733 |

With the DAC switches ideal and break-before-make, the op-amps, the quantizer, the clock generator
and the references leave HD2 and HD3 at -100 dBc or under and HD4 at -91 dBc at worst (HD5 of
27.34 kHz lies at 137 kHz, out of band), so the switch cells are the source. The fit's SNDR counts noise up to 150 kHz and reads
several dB under a spectrum's in-band SNDR; it only compares runs of the same length. The runs
were made by a scratch script outside the project, which is not committed; the harmonics bench
(benches/harmonics.py) is its successor in the project.

## With mismatch

The DAC block run toggles all seven DAC1 units and one DAC2 unit, each on its own switch, and the
model takes each DAC1 unit's charge on its own (isi1_0 to isi1_6). With the kit's mismatch drawn
(ten samples, seeds 1 to 10, tt), the edge charge of a single unit ranges from -107 to +98 aC,
against 2 aC without mismatch: the switch's skews no longer cancel in a given cell. The loop sees
the mean over the units, which rotation spreads evenly. The model with each sample's charges and the
tt parameters (noiseless, 4096 cycles, the harmonics bench's tone) read:

| Sample | DAC1 mean (aC) | DAC2 (aC) | HD2 (dBc) | SFDR (dBc) | SNDR (dB) |
|---|---|---|---|---|---|
| 1 | -15.9 | 2.8 | -92.3 | 92.3 | 89.0 |
| 2 | 38.8 | 38.6 | -83.6 | 83.6 | 82.5 |
| 3 | -20.7 | 43.9 | -89.4 | 89.4 | 86.5 |
| 4 | -11.3 | 12.3 | -95.3 | 95.0 | 87.4 |
| 5 | -12.3 | -31.6 | -95.9 | 95.6 | 87.8 |
| 6 | -9.6 | -2.7 | -97.3 | 93.2 | 88.6 |
| 7 | -16.3 | 6.3 | -91.1 | 91.1 | 86.0 |
| 8 | -15.4 | 32.5 | -91.6 | 91.6 | 87.8 |
| 9 | 23.2 | -33.7 | -87.2 | 87.4 | 85.4 |
| 10 | 15.6 | 3.3 | -92.5 | 92.4 | 88.1 |

The SFDR (80 dBc) and SNDR (78 dB) limits hold in every sample, but HD2 passes the -85 dBc of the
harmonics row in nine of ten. The spread comes mostly from the weak pull-ups of the gate drivers;
four times their area would cut it by about 1.6, at the cost of the delay balance that the fix
above set, and is not drawn. It was listed on signoff/pending (dacsw-mismatch-isi) until the units were retimed at their
switches (doc/notes/dacsw-retime.md). The runs were made
by a scratch script with the cell netlist of the fix and an earlier tt header with mismatch, so
their draws are not CI's; CI does not print HD2 a sample, but its sfdr row shows the same spur.

In CI the model bench's own ten mismatch samples carry each unit's charge from their block runs
(-85 to +116 aC a unit, means over the units -39.6 to +34.6 aC): the sfdr row's worst sample reads
82.93 dBc and the samples' SNDR 80.77 to 85.65 dB (.ci/run on d57f248, 2026-12-21), against
92.34 dBc and 84.54 dB before.
