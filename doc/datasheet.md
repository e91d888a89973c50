# moodsm datasheet

moodsm converts a differential input of up to 1.0 V peak into a 3-bit code at 16 MHz. The loop is
second order, continuous time, with an NRZ feedback DAC delayed by half a period and a resistor in
series with the second integrating capacitor to cancel that delay. The first DAC is rotated by
data-weighted averaging and the second is in fixed thermometer order. The first integrator (int1,
with op-amp 1, Rin, the 14 DAC1 units and C1) is drawn in Magic, and every transistor figure below
is simulated with its extracted netlist. Every other cell is simulated from its schematic with
junction areas and estimated wire loads. The SNDR and SFDR rows (sndr, sfdr and their stretch
rows) are figures of a real-number model of the loop whose parameters, the edge charge of each DAC
unit among them, are simulated from the same cells at each corner. The transistors' own
harmonics come from the harmonics bench, a whole-modulator sine of 1,152 recorded cycles on
transistors read by a fit, run at tt, ss and ff by `make harmonics-corners` (doc/harmonics.md).
CI does not rerun it; it holds the model to those recorded runs and checks that they are of the
circuit it signs off. No SNDR or SFDR of this circuit from a coherent transistor spectrum
exists yet (signoff/pending, make-spectrum). Each DAC unit retimes its select on the DAC phase ckd
at its own switches, so the logic's output edges do not reach the feedback charge.

All figures come from one run of `.ci/run` on a clean clone of commit 49d337e on 2026-12-22,
except where a row or paragraph names another run. In that run `signoff run signoff/int1.toml`
ended SIGNOFF PASS, `signoff run signoff/dacsw.toml` SIGNOFF OPEN (dacsw is not drawn) and
`signoff run signoff/moodsm.toml` SIGNOFF OPEN, with every unmet row on signoff/pending and all
six planted faults caught. The run folders named below lie under build/signoff/moodsm/spec/ of
that clone. An earlier run on 31d8513 gave the same values.csv.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 16 MHz, 50 % duty |
| References | vrefp = 1.0 V, vrefn = 0.0 V, from the board |
| Input common mode | 0.5 V |
| Full scale | 1.0 V differential peak |

| Corner | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss | ss | 1.62 V | -40 C | high |
| ff | ff | 1.98 V | 85 C | low |

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Differential input |
| vrefp, vrefn | in | References |
| clk | in | Clock, the comparators decide on its rising edge |
| rst_n | in | Reset, active low, sampled on the falling edge. It must be driven synchronous to clk and settle within 20 ns of a rising edge, because the logic has no synchroniser of its own. The DACs alternate codes 3 and 4 while it is held |
| dout2, dout1, dout0 | out | Code k = 0 to 7, valid from the falling edge after each decision |
| vdd, vss | supply | |

## Every row at every corner

The table is written by tools/datasheet_tables.py from the run's spec/values.csv. A row with
several inputs (dcin, ramp_us) shows its worst value at each corner. signoff's own mismatch
samples (dc_error_mismatch, sfdr and its stretch row) run at tt. The rows named *_samples are the
worst of ten mismatch samples that the model bench draws at each corner, each with its own block
runs. "transistors, int1 extracted" is the whole modulator or a block bench with the extracted int1
and the other cells from their schematics, which signoff's own table calls "on the schematic".
The logic and flow rows run once, without a process corner, and stand under tt.

| Row | Limit | tt | ss | ff | Mismatch samples (worst of) | View |
|---|---|---|---|---|---|---|
| dc_error | <= 1 % FS | 0.2232 | 0 | 0.2232 |  | transistors, int1 extracted |
| dc_error_mismatch | <= 1 % FS |  |  |  | 0.2232 (6) | transistors, int1 extracted |
| sine_tt | <= 1 % FS | 0.0444 |  |  |  | transistors, int1 extracted |
| supply_current | <= 1.5 mA | 0.8291 |  |  |  | transistors, int1 extracted |
| model_agreement | <= 0.5 % FS | 0.1323 | 0.0346 | 0.03 |  | model against transistors |
| noise | <= 30 uVrms | 21.54 | 19.85 | 22.38 |  | transistors, int1 extracted |
| pm_opamp1 | >= 55 deg | 74.1 | 78.37 | 68.88 |  | transistors, int1 extracted |
| cm_pm_opamp1 | >= 45 deg | 62.51 | 65.63 | 59.64 |  | transistors, int1 extracted |
| pm_opamp2 | >= 55 deg | 69.46 | 69.1 | 69.89 |  | transistors, int1 extracted |
| cm_pm_opamp2 | >= 45 deg | 61.17 | 68.54 | 54.61 |  | transistors, int1 extracted |
| bias_startup | <= 20 us | 0.1675 | 0.31 | 0.05715 |  | transistors, int1 extracted |
| sndr | >= 78 dB | 85.89 | 83.6 | 86.71 |  | model, from block runs |
| sfdr | >= 80 dBc |  |  |  | 94.03 (10) | model, from block runs |
| sfdr_over_thermometer (stretch) | >= 20 dB |  |  |  | 1.13 (10) | model, from block runs |
| sndr_tt (stretch) | >= 82 dB | 85.89 |  |  |  | model, from block runs |
| logic_bench | <= 0 | 0 |  |  |  | RTL |
| logic_reset | <= 0 | 0 |  |  |  | RTL |
| flow_setup_slack | >= 0 ns | 0.2225 |  |  |  | routed, sky130hd |
| flow_hold_slack | >= 0 ns | 0.3328 |  |  |  | routed, sky130hd |
| flow_violations | <= 0 | 0 |  |  |  | routed, sky130hd |
| sndr_samples | >= 78 dB | 84.63 | 80.83 | 85.81 |  | model, from block runs |
| sndr_samples_budget (stretch) | >= 81 dB | 84.63 | 80.83 | 85.81 |  | model, from block runs |
| sfdr_samples | >= 80 dBc | 94.91 | 85 | 101 |  | model, from block runs |
| harmonics_samples | <= -85 dBc | -94.26 | -84.75 | -101.6 |  | model, from block runs |

Every row is met except harmonics_samples at ss (-84.75 dBc, HD5 of one sample, the model's own
odd-harmonic pattern at ss) and the stretch rows sfdr_over_thermometer and sndr_samples_budget,
which gate nothing. All three are listed on signoff/pending with their analysis.

## Conversion

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Code error at +0.5 FS, plain 128-cycle mean (% FS) | 0.22 | 0.00 | 0.00 | dc |
| Code error at -0.5 FS (% FS) | 0.00 | 0.00 | 0.22 | dc |
| Charge-balanced mean at +0.5 FS | 0.49910 | 0.49994 | 0.50009 | dc |
| Charge-balanced mean at -0.5 FS | -0.49968 | -0.49994 | -0.50048 | dc |
| Model's charge-balanced mean at +0.5 FS | 0.50043 | 0.50027 | 0.50016 | dc |
| Model's charge-balanced mean at -0.5 FS | -0.50029 | -0.50029 | -0.50018 | dc |
| Model against transistors, worst of three inputs (% FS) | 0.132 | 0.035 | 0.030 | dc |
| Worst code error of 3 mismatch samples at +-0.5 FS (% FS) | 0.22 | | | dc |
| Op-amp 1 input offset, nominal / mismatch samples 1, 2, 3 (mV) | -0.009 / -1.49, -0.14, -0.09 | -0.006 | -0.021 | dc |
| DAC1 gain error, nominal / mismatch samples 1, 2, 3 (%) | -0.058 / -0.043, 0.056, -0.016 | -0.057 | -0.065 | dc |
| Fitted amplitude error, -3 dBFS at fclk/128 (% FS) | 0.044 | | | sine |
| Supply current at dcin = 0, references excluded (mA) | 0.829 | 0.564 | 1.271 | dc |
| int1 gain per period k1, fitted in the run, dcin = 0 | 0.213 | 0.174 | 0.270 | dc |
| DAC switch on-resistance, worst side (ohm) | 162 | 191 | 151 | dc |
| Ron over Ru1 (%) | 0.064 | 0.076 | 0.060 | dc |

A 128-cycle plain mean moves in steps of 0.22 % FS, so the dc figures are whole steps. The
charge-balanced mean corrects the plain mean by int1's output change over the window and by the
half-period DAC term, and lies within 0.1 % FS of the input at every corner. At tt, +0.5 FS the
model reads 0.13 % FS above the transistors: a clocked DAC1 unit delivers about 0.1 % more charge
a period than the static current that the model's loop deck measures (a scratch run of the DAC
deck at tt, 2026-12-22). The dc bench finds
op-amp 1's offset and DAC1's gain apart, from an operating point with a servo on int1's input
(R7), so that a missed dc_error_mismatch can be traced to one or the other.

The sine run shows int1 at 0.145 V and int2 at 0.195 V differential peak a side. With common mode
included, int2 reaches 0.340 V from vcm (int2_peak_v), which is the common-mode kick at each
comparator reset (doc/notes/int2-reset-kick.md). The crossed-corner sweep shows that this kick
moves no decision further than the quantizer does without it (doc/crossed_corners.md).

The dc bench runs the model at the same input after its own block runs, for the same 32 and 128
cycles, and compares charge-balanced means (R5). The plot shows both views against the input at the
three inputs of each corner.

![DC transfer, transistors and model](img/dc_transfer.png)

model_agreement is judged at the corners. The dc bench's six mismatch runs at tt do not run the
model: no row reads a model figure there, and the model's own mismatch samples run in the model
bench. The supply current rose from 0.762 to 0.829 mA at tt with the retimed DAC units, which
clock fourteen latches and their gates every period.

![Sine run at tt](img/sine_tt.png)

The sine plot is drawn by tools/plot_sine.py from sine/tt, and the DC plot by
tools/plot_datasheet.py from dc/, both of the run on 31d8513, whose figures are the same.

## Harmonics on transistors

A whole-modulator sine on transistors (int1 extracted), -3 dBFS at 27.34 kHz, two runs of 64
settling and 576 recorded cycles, the second with the tone inverted, read by one fit after a
150 kHz low-pass; beside it the model, noiseless, on the same corner's block runs and stimulus.
From `make harmonics-corners` on the retimed circuit on 2026-12-22 (doc/harmonics.md), the run
that CI holds the model to (tests/cases/harmonics_*.json).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| HD2, transistors / model (dBc) | -50.1 / -106.6 | -102.8 / -97.4 | -109.3 / -112.0 | transistors <= -85 |
| HD3, transistors / model (dBc) | -54.1 / -93.9 | -90.2 / -92.7 | -101.3 / -102.3 | transistors <= -85 |
| HD4, transistors / model (dBc) | -59.6 / -91.7 | -98.3 / -99.9 | -118.2 / -94.5 | |
| Largest in-band complex gap, model against transistors (dBc) | -50.1 | -88.3 | -94.2 | <= -85 |
| Gap in shaped noise, 1 to 4 and 4 to 8 MHz (dB) | 0.91 | 0.43 | 0.97 | <= 2 |

At ss and ff the transistors' HD2 and HD3 are at or below -90.2 dBc and the model follows them.
At tt the inverted half parts from a sine for about 140 cycles near the tone's positive peak, and
the fit turns that into the harmonics in the tt column. A rerun of that stretch with a 1 ns step
ceiling and reltol 1e-4 shows no such part, so it is the default solver's and not the circuit's;
the whole tight run was not made (signoff/pending, harmonics-tt-inverted-half). A cell variant with the op side's make device at half width gives
HD2 -76.1 dBc on transistors and -78.3 dBc in the model at tt, so the model's edge charge carries
that harmonic; a model without it fails against the variant. The fit does not give an in-band
SNDR, and no coherent transistor spectrum of the circuit has been run to the end (make-spectrum).
The SNDR and SFDR figures of this datasheet are the model's.

## Model

The long spectra run on a real-number SystemVerilog model of the loop (model/moodsm_model.sv,
under Verilator). It integrates the node equations of both active-RC integrators in continuous
time, with RK4 steps inside each half period: each op-amp is a single pole with its DC gain,
gain-bandwidth and offset, int1's capacitor sits between the virtual ground and the output, and
int2's virtual ground is solved from KCL through Rz. Every resistor carries (source - vg)/R, so
each DAC1 and DAC2 unit keeps its own resistance. Each op-amp output is clipped at its measured
swing (R3). Seven comparators decide on the rising edge against their measured thresholds, and
rtl/dwa_core.sv itself, the logic that ships, registers on the falling edge and selects the DAC
units, which switch after the measured DAC delay. Input-referred noise is a seeded white sequence
held for a period, sized so that its in-band rms equals the .noise figure of the same corner.

Every model run first simulates the blocks at the same corner and mismatch sample through the
run's own header and netlist (moodsm/blocks.py). The loop deck holds both integrators with int2's
and the quantizer's loads at an operating point set by servos below 1 Hz, and reads there Rin,
R2, each DAC unit's resistor and switch, and both op-amps' offsets. An AC run at 10 Hz and 1 MHz
gives each op-amp's gain in place (x/vg), C1, C2 and Rz. A .noise run gives the input noise, and a
ramp into saturation each way gives each integrator's swing (where the ramp has slowed by 1 %).
The quantizer deck bisects each comparator's threshold on the real ladder with its clock
generator. The DAC deck (benches/dac_edge.sp) clocks all seven DAC1 and seven DAC2 units from
clkgen, each on its own switch into a virtual ground at the references' midpoint, raises each
DAC's selects for two periods, and integrates each unit's differential current. It reads each
unit's symmetric edge charge (half the sum of the excess charge of its rising and its falling
edge) and the delay from clk's fall to the units' current, with reltol 3e-5
(doc/notes/dac-edge-charge-deck.md). The model adds that charge to the integrator's capacitor at
every edge of that unit, whichever way it goes, which is how a switch cell's asymmetry turns into
the even harmonics of the transistors (doc/notes/hunt-dac-edge-charge.md).
The dc, model and harmonics benches make their own block runs with the same code.

| Parameter from block runs | tt | ss | ff |
|---|---|---|---|
| Rin a side (kOhm) | 36 | 39.52 | 31.96 |
| C1 a side (pF) | 7.928 | 8.854 | 7.051 |
| Op-amp 1 DC gain (V/V) | 3.488e+04 | 5.112e+04 | 1.251e+04 |
| Op-amp 1 GBW with its load (MHz) | 45.15 | 37.2 | 55.1 |
| Op-amp 1 offset (uV) | -1.644 | -1.167 | -4.055 |
| int1 swing, differential (V) | 0.7165 | 0.8451 | 0.5464 |
| R2 a side (kOhm) | 17.2 | 18.88 | 15.27 |
| C2 a side (pF) | 3.997 | 4.494 | 3.528 |
| Rz a side (kOhm) | 11.65 | 12.79 | 10.33 |
| Op-amp 2 DC gain (V/V) | 2.741e+04 | 4.683e+04 | 7854 |
| Op-amp 2 GBW with its load (MHz) | 70.14 | 59.79 | 80.32 |
| int2 swing, differential (V) | 0.6545 | 0.838 | 0.4797 |
| DAC delay after the falling edge (ns) | 0.9668 | 1.383 | 0.7657 |
| Input noise to 125 kHz (uVrms) | 21.76 | 20.06 | 22.59 |
| Charge of a DAC2 unit's edge (aC) | -2.129 | -1.8 | -2 |
| DAC1 units a side (kOhm) | 252.15 to 252.15 | 276.77 to 276.77 | 223.86 to 223.86 |
| DAC2 units a side (kOhm) | 359.88 to 359.88 | 391.79 to 391.79 | 322.18 to 322.18 |
| Charge of a DAC1 unit's edge (aC) | -3 to -3 | -2.061 to -2.061 | -1.9 to -1.9 |
| Largest threshold error, ladder and comparator (mV) | 0.59 | 0.12 | 0.82 |

The parameters are read from model/tt, model/ss and model/ff (model_dwa.params). At the corners the
units carry no mismatch. The DAC delay now runs from clk's fall through ckd to the units'
current. The symmetric edge charge of a DAC1 unit is 3 aC or less at every corner, and over ten
mismatch samples on the schematic its sigma is 4.2, 6.4 and 3.8 aC a unit at tt, ss and ff
(`signoff run signoff/dacsw.toml` in the same CI run), against 45 aC before the retiming.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| SNDR at -3 dBFS near 20 kHz, noise included (dB) | 85.89 | 83.60 | 86.71 | model |
| In-band SFDR (dBc) | 102.31 | 90.99 | 103.92 | model |
| Worst SNDR over ten mismatch samples (dB) | 84.63 | 80.83 | 85.81 | model |
| Worst in-band SFDR over ten mismatch samples (dBc) | 94.91 | 85.00 | 101.02 | model |
| Largest in-band harmonic over ten mismatch samples (dBc) | -94.26 | -84.75 | -101.60 | model |
| int2 peak at the sampling edges, differential (V) | 0.251 | 0.242 | 0.313 | model |
| int1 gain per period k1 | 0.219 | 0.179 | 0.277 | model |

| Model bench's mismatch sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| SNDR at tt (dB) | 85.52 | 85.31 | 85.42 | 85.62 | 84.88 | 84.63 | 85.75 | 85.37 | 85.24 | 84.84 |
| SNDR at ss (dB) | 83.16 | 83.17 | 82.28 | 83.97 | 82.65 | 80.83 | 83.48 | 81.37 | 82.31 | 83.29 |
| SNDR at ff (dB) | 86.40 | 86.44 | 86.29 | 86.63 | 86.41 | 85.93 | 86.18 | 85.96 | 86.21 | 85.81 |
| Largest harmonic at tt (dBc) | -102.37 | -98.55 | -96.14 | -103.71 | -95.98 | -94.26 | -102.84 | -95.64 | -97.54 | -96.02 |
| Largest harmonic at ss (dBc) | -92.83 | -91.77 | -85.72 | -96.50 | -88.54 | -84.75 | -96.03 | -87.28 | -91.88 | -89.79 |
| Largest harmonic at ff (dBc) | -101.60 | -101.96 | -102.97 | -107.14 | -103.65 | -104.91 | -103.43 | -102.01 | -104.03 | -102.15 |

The model bench's samples (seeds 1 to 10 of its own) rerun the loop, quantizer and DAC decks with
mismatch at the corner and keep the corner's other block runs. At ss the largest harmonic of
samples 3 and 6 is HD5 of the tone (101 kHz), where the model at ss makes odd harmonics that the
transistors do not show on the harmonics bench (signoff/pending, model-odd-harmonics-ss).

| signoff's mismatch sample at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 85.53 | 85.20 | 85.12 | 85.54 | 85.67 | 84.43 | 85.18 | 84.90 | 85.49 | 85.18 |
| SFDR, DWA (dBc) | 98.38 | 97.77 | 95.44 | 101.24 | 102.48 | 94.03 | 101.16 | 95.11 | 97.70 | 98.10 |
| SFDR, thermometer order (dBc) | 82.70 | 86.81 | 85.38 | 84.25 | 87.17 | 90.16 | 85.82 | 93.34 | 85.74 | 92.15 |
| SFDR gain over thermometer order (dB) | 18.01 | 13.73 | 8.40 | 18.65 | 11.26 | 5.20 | 15.85 | 1.13 | 12.85 | 10.85 |

Each run is 65536 cycles at -3 dBFS on prime bin 83 (20.26 kHz) with a Hann window, after 64
settling cycles. The gain over thermometer order compares 262144-cycle records of both orders with
the same errors (R8). It stays under the stretch row's 20 dB: the drawn DAC1 matches so well that
thermometer order already reaches 83 to 93 dBc, and the rotated record's largest spur then comes
from the quantizer's threshold errors (doc/notes/model-sfdr-gain-stretch.md). With the retimed
units the sfdr row's worst sample rose from 82.93 to 94.03 dBc.

![Model spectrum at the worst corner](img/model_spectrum.png)

![DWA against thermometer order](img/dwa_thermometer.png)

Both plots are drawn by tools/plot_datasheet.py from model/ss (model_dwa.txt) and model/tt_sample_1
(the two long records) of the run on 31d8513, whose figures are the same. The nominal-parameter sweeps of d, RC, threshold errors and DAC
delay are in doc/model_sweep.md (`make model-sweep`).

## Integrators and op-amps

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Op-amp 1 loop gain crossover (MHz) | 39.1 | 33.2 | 45.0 | stab1 |
| Op-amp 1 phase margin (deg) | 74.1 | 78.4 | 68.9 | stab1 |
| Op-amp 1 phase margin, int1 alone on its bench (deg) | 74.3 | 78.9 | 64.0 | int1_loop |
| Op-amp 1 common-mode loop phase margin (deg) | 62.5 | 65.6 | 59.6 | stab1 |
| Op-amp 2 loop gain crossover (MHz) | 36.0 | 30.5 | 41.1 | stab2 |
| Op-amp 2 phase margin (deg) | 69.5 | 69.1 | 69.9 | stab2 |
| Op-amp 2 common-mode loop phase margin (deg) | 61.2 | 68.5 | 54.6 | stab2 |
| Input tail Vsd margin to saturation, op-amp 1 (V) | 0.51 | 0.22 | 0.77 | stab1 |
| CMFB tail margin, op-amp 1 (V) | 0.45 | 0.17 | 0.70 | stab1 |
| Output common mode, int1 (V) | 0.487 | 0.518 | 0.456 | stab1 |
| Input-referred noise, 10 Hz to 125 kHz (uVrms, .noise estimate) | 21.5 | 19.8 | 22.4 | noise |

The loops are broken with Tian's method: the differential loop at fbp/fbn and the common-mode loop
between the sense and cmfb ports. int1_loop (signoff/int1.toml) runs int1 alone, fed by a bench
bias current, with R2-sized kit resistors as int2's input load and the DAC pins on static
references. ngspice has no periodic noise analysis, so the noise figure is a .noise estimate of
int1 with int2 as its load, static DAC switches and both op-amps held at their operating points.

![Op-amp 1 loop gain](img/opamp1_loop_gain.png)

![Input-referred noise density](img/noise_density.png)

Both plots are drawn by tools/plot_datasheet.py from stab1/ (loop_gain.data) and noise/
(noise_density.data) of the run on 31d8513, whose figures are the same.

## Bias

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Output current ib1 (uA) | 10.08 | 6.95 | 14.34 | startup |
| Settling after a 1 us supply ramp (us) | 0.17 | 0.31 | 0.06 | startup |
| Settling after a 1 ms supply ramp (us) | 0 | 0 | 0 | startup |

After the 1 ms ramp the bias is within 5 % of its final current before vdd reaches 90 %. A bias
that never starts prints the span simulated after the ramp as its settling time (L1).

## Logic

The rotation logic is rtl/dwa_core.sv, with named ports, and rtl/dwa.sv wraps it in the one input
and one output vector that ngspice's d_cosim passes. The transistor benches run it through d_cosim
with Verilator, and the model instantiates the same core.

| Figure | Value | Run |
|---|---|---|
| Self-checking bench, checks and failures | 1,343,146 checks, 0 failures | logic (Verilator) |
| Outputs sampled after the first reset edge, unknown bits | 844 samples, 0 unknown | logic (Icarus) |
| Worst setup slack, slow (ss, 100 C, 1.60 V) / fast (ff, -40 C, 1.95 V), 5 % derate (ns) | 0.223 / 1.059 | flow |
| Worst hold slack, slow / fast (ns) | 1.073 / 0.333 | flow |
| Slowest path from therm to a select at slow, against 20.95 ns before ckd falls (ns) | 7.37 | flow |
| Route DRC, antenna and unrouted nets | 0, 0, 0 | flow |
| Cells, without fill and taps / cell area | 115 / 918.4 um2 | flow |

The Verilator bench checks every output after every falling edge against a reference model written
apart from the RTL (a C++ class that walks the unit list), over all codes from every pointer,
pointer wrap, runs of codes 0 and 7, all 128 thermometer patterns with bubbles, 100,000 random
cycles with a fixed seed and reset asserted in mid-run. It also checks, without the reference, that
over 7 cycles of a constant code k every unit is used exactly k times. The Icarus test starts from
unknown state and counts X or Z on any output after the first falling edge with rst_n low.

The flow is the kit's stock OpenROAD flow (flow/run.sh, flow/config.mk, sky130hd) with a 16 MHz
clock, ckd, on the falling-edge registers. therm arrives 10 ns and rst_n 20 ns after the rising
edge. sel1 and sel2 are combinational and go straight to the DAC units, which take them on ckd's
fall with 0.3 ns of setup and 0.15 ns of hold in the constraints, so the slowest select path has
20.95 ns to settle and takes 7.37 ns at slow. dout keeps 1.5 ns of clock-to-output after the
falling edge. flow/check.tcl times the routed database at both corners with the 5 % derate and
the flow's extracted parasitics. The worst setup path runs from the register of dout[1] to its
port at slow: 0.54 ns of clock tree and 0.74 ns of clock-to-output. The logic's clock-to-output
no longer adds to the loop delay, since each DAC unit retimes its select on ckd (design review
F1, T1). rst_n gets a 20 ns budget, so it must come synchronous to clk (F2).

## Layout

| Figure | Value | Run |
|---|---|---|
| int1 size | 295.95 x 264.83 um (78,376 um2) | int1.area_um2, `signoff run signoff/int1.toml` |
| Extracted wiring capacitance | 2,681 fF | int1.wiring_fF, same run |
| DRC, LVS | clean | same run |

![int1 layout](img/int1_layout.png)

layout/int1.tcl draws int1 from the kit's device generators: opamp1 (layout/opamp1.tcl) with a
common-centroid input pair and dummies in a guard ring, one res_high_po array holding Rin and the
14 DAC1 units interleaved about a common centroid with dummy strips at both ends, and C1 as ABBA
MIM units. The picture is drawn by tools/plot_layout.py from build/gds/int1.gds.

## Crossed corners

Each block's shortest bench ran at ten crossings of process, supply, temperature and passives
(doc/crossed_corners.md, `make crossed`, 2026-12-21). After the DAC units were retimed, only the dac_edge bench was run
again at the crossings (2026-12-22): every crossing keeps a DAC1 unit's symmetric edge charge at
3.8 aC or less and the delay from clk to the units' current at 1.37 ns or less. Every locked row is met there, op-amp 2's
common-mode loop keeps 53.9 degrees or more, and the comparator meets its 5 mV offset budget in
every mismatch sample after two mends. Still open: the ladder taps' common-mode kick (up to
19.6 mV against a 5 mV criterion) and the quantizer's decision scatter in the modulator (up to
19.4 mV), both on signoff/pending. The model prices the scatter: with nominal
parameters, thresholds moved alternately by 19.4 and 32.8 mV give an SQNR of 85.3 and 82.5 dB
against 90.6 (doc/model_sweep.md).

## Open items

signoff/pending lists what is unmet: the largest harmonic over the model's mismatch samples at ss
(-84.75 dBc against -85), the tt part of the harmonics bench's inverted half and the skew run that
it masks, the tight-solver run not made, the ladder taps' common-mode kick and the quantizer's
decision scatter at the crossed corners, the 87 dB quantization-noise budget at long RC in the
nominal model sweep, the stretch rows sfdr_over_thermometer and sndr_samples_budget, the model's
odd harmonics at ss, a swing run that failed in one of signoff's samples at ss, the long
transistor spectrum, the transistor sine that CI does not rerun, CI's CPU, and the undrawn int2,
quantizer and dacsw with dacsw's rows. Each row gives its figure and the run that made it.

## Blocks

| Cell | Contents |
|---|---|
| bias | Constant-gm reference with start-up, two 10 uA sinks |
| int1 | opamp1, Rin = 36 kOhm, 14 DAC1 units of 252 kOhm, C1 = 7.6 pF |
| int2 | opamp2, R2 = 17.2 kOhm, 14 DAC2 units, C2 = 4.0 pF in series with Rz, both sized for T/2 + 1 ns of loop delay |
| dacsw | One DAC unit: a master-slave latch that retimes sel on ckd, mirror-image switch drives from the slave's complementary outputs through NAND(ckm, q) and NOR(ckmb, q), and the switches (lvt PMOS to vrefp in a vrefp well, NMOS to vrefn) (doc/notes/dacsw-retime.md) |
| ladder | 28 res_high_po units from vrefp to vrefn, taps t0 to t6 with MIM decoupling, t3 is vcm |
| comparator | PMOS-input StrongARM with a signal and a reference pair, skewed output inverters, and an SR latch |
| clkgen | Clock buffers for the comparators (ckc), the DAC phase ckd for the logic and the DAC units (five inverters from clk's inverse), and the make enable ckm = NAND(ckb, ckd), which opens every DAC switch while ckd moves the units' latches |
| rtl/dwa_core.sv | Population count, DWA pointer, rotated and thermometer selects (combinational), pointer and dout registered on ckd's fall |
| rtl/dwa.sv | d_cosim wrapper of dwa_core with one input and one output vector |
