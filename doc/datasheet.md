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
exists yet (signoff/pending, make-spectrum).

All figures come from one run of `.ci/run` on a clean clone of commit d57f248 on 2026-12-21, in
which `signoff run signoff/moodsm.toml` and `signoff run signoff/int1.toml` both ended SIGNOFF
PASS, except where a row or paragraph names another run. The run folders named below lie under
build/signoff/moodsm/spec/ of that clone.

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
several inputs (dcin, ramp_us) shows its worst value at each corner. The mismatch samples run at
tt. "transistors, int1 extracted" is the whole modulator or a block bench with the extracted int1
and the other cells from their schematics, which signoff's own table calls "on the schematic".
The logic and flow rows run once, without a process corner, and stand under tt.

| Row | Limit | tt | ss | ff | Mismatch samples (worst of) | View |
|---|---|---|---|---|---|---|
| dc_error | <= 1 % FS | 0.2232 | 0 | 0.2232 |  | transistors, int1 extracted |
| dc_error_mismatch | <= 1 % FS |  |  |  | 0.2232 (6) | transistors, int1 extracted |
| sine_tt | <= 1 % FS | 0.1274 |  |  |  | transistors, int1 extracted |
| supply_current | <= 1.5 mA | 0.7615 |  |  |  | transistors, int1 extracted |
| model_agreement | <= 0.5 % FS | 0.0801 | 0.0612 | 0.0191 |  | model against transistors |
| noise | <= 30 uVrms | 21.54 | 19.85 | 22.38 |  | transistors, int1 extracted |
| pm_opamp1 | >= 55 deg | 74.15 | 78.41 | 68.93 |  | transistors, int1 extracted |
| cm_pm_opamp1 | >= 45 deg | 62.52 | 65.63 | 59.64 |  | transistors, int1 extracted |
| pm_opamp2 | >= 55 deg | 69.54 | 69.23 | 69.88 |  | transistors, int1 extracted |
| cm_pm_opamp2 | >= 45 deg | 61.13 | 68.48 | 54.57 |  | transistors, int1 extracted |
| bias_startup | <= 20 us | 0.1675 | 0.31 | 0.05515 |  | transistors, int1 extracted |
| sndr | >= 78 dB | 85.75 | 82.87 | 86.44 |  | model, from block runs |
| sfdr | >= 80 dBc |  |  |  | 82.93 (10) | model, from block runs |
| sfdr_over_thermometer (stretch) | >= 20 dB |  |  |  | -4.93 (10) | model, from block runs |
| sndr_tt (stretch) | >= 82 dB | 85.75 |  |  |  | model, from block runs |
| logic_bench | <= 0 | 0 |  |  |  | RTL |
| logic_reset | <= 0 | 0 |  |  |  | RTL |
| flow_setup_slack | >= 0 ns | 0.1232 |  |  |  | routed, sky130hd |
| flow_hold_slack | >= 0 ns | 0.3971 |  |  |  | routed, sky130hd |
| flow_violations | <= 0 | 0 |  |  |  | routed, sky130hd |

Every row is met except the stretch row sfdr_over_thermometer, which gates nothing and is listed on
signoff/pending with its analysis (doc/notes/model-sfdr-gain-stretch.md).

## Conversion

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Code error at +0.5 FS, plain 128-cycle mean (% FS) | 0.22 | 0.00 | 0.22 | dc |
| Code error at -0.5 FS (% FS) | 0.00 | 0.00 | 0.00 | dc |
| Charge-balanced mean at +0.5 FS | 0.49964 | 0.50019 | 0.50025 | dc |
| Charge-balanced mean at -0.5 FS | -0.49973 | -0.49968 | -0.50027 | dc |
| Model's charge-balanced mean at +0.5 FS | 0.50045 | 0.50026 | 0.50044 | dc |
| Model's charge-balanced mean at -0.5 FS | -0.50046 | -0.50030 | -0.50029 | dc |
| Model against transistors, worst of three inputs (% FS) | 0.080 | 0.061 | 0.019 | dc |
| Worst code error of 3 mismatch samples at +-0.5 FS (% FS) | 0.22 | | | dc |
| Op-amp 1 input offset, nominal / mismatch samples 1, 2, 3 (mV) | -0.009 / -1.49, -0.14, -0.09 | -0.006 | -0.022 | dc |
| DAC1 gain error, nominal / mismatch samples 1, 2, 3 (%) | -0.058 / -0.043, 0.056, -0.016 | -0.057 | -0.065 | dc |
| Fitted amplitude error, -3 dBFS at fclk/128 (% FS) | 0.127 | | | sine |
| Supply current at dcin = 0, references excluded (mA) | 0.762 | 0.506 | 1.170 | dc |
| int1 gain per period k1, fitted in the run, dcin = 0 | 0.188 | 0.174 | 0.271 | dc |
| DAC switch on-resistance, worst side (ohm) | 162 | 191 | 151 | dc |
| Ron over Ru1 (%) | 0.064 | 0.076 | 0.060 | dc |

A 128-cycle plain mean moves in steps of 0.22 % FS, so the dc figures are whole steps. The
charge-balanced mean corrects the plain mean by int1's output change over the window and by the
half-period DAC term, and lies within 0.07 % FS of the input at every corner. The dc bench finds
op-amp 1's offset and DAC1's gain apart, from an operating point with a servo on int1's input
(R7), so that a missed dc_error_mismatch can be traced to one or the other.

The sine run shows int1 at 0.144 V and int2 at 0.186 V differential peak a side. With common mode
included, int2 reaches 0.338 V from vcm (int2_peak_v), which is the common-mode kick at each
comparator reset (doc/notes/int2-reset-kick.md). The crossed-corner sweep shows that this kick
moves no decision further than the quantizer does without it (doc/crossed_corners.md).

The dc bench runs the model at the same input after its own block runs, for the same 32 and 128
cycles, and compares charge-balanced means (R5). The plot shows both views against the input at the
three inputs of each corner.

![DC transfer, transistors and model](img/dc_transfer.png)

model_agreement is judged at the corners. The dc bench's six mismatch runs at tt do not run the
model: no row reads a model figure there, and the model's own mismatch samples run in the model
bench.

![Sine run at tt](img/sine_tt.png)

The sine plot is drawn by tools/plot_sine.py from sine/tt, and the DC plot by
tools/plot_datasheet.py from dc/, both of this run.

## Harmonics on transistors

A whole-modulator sine on transistors (int1 extracted), -3 dBFS at 27.34 kHz, two runs of 64
settling and 576 recorded cycles, the second with the tone inverted, read by one fit after a
150 kHz low-pass; beside it the model, noiseless, on the same corner's block runs and stimulus.
From `make harmonics-corners` on 2026-12-21 (doc/harmonics.md), the run that CI holds the model
to (tests/cases/harmonics_*.json).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| HD2, transistors / model (dBc) | -105.7 / -101.7 | -99.8 / -95.0 | -101.5 / -108.5 | transistors <= -85 |
| HD3, transistors / model (dBc) | -98.7 / -95.5 | -92.8 / -90.5 | -97.5 / -118.9 | transistors <= -85 |
| HD4, transistors / model (dBc) | -93.1 / -97.1 | -100.5 / -110.8 | -98.0 / -103.1 | |
| Largest in-band gap, model against transistors (dBc) | -101.9 | -102.4 | -98.2 | <= -85 |
| Gap in shaped noise, 1 to 4 and 4 to 8 MHz (dB) | 0.57 | 0.56 | 2.82 | <= 2 |

The gap in shaped noise at ff is over its limit and listed on signoff/pending
(model-noise-shaping-ff); at ss the model has odd harmonics that the transistors lack, so it is
pessimistic there (model-odd-harmonics-ss). These figures bound the harmonics; the fit does not
give an in-band SNDR, and no coherent transistor spectrum of the circuit has been run to the end
(make-spectrum). The SNDR and SFDR figures of this datasheet are the model's.

With the kit's mismatch each DAC unit's switch skews on its own: the charge of one DAC1 unit's
edge ranges from -107 to +98 aC over ten samples at tt, against 2 aC without mismatch, and the
model with each sample's charges gives HD2 of -83.6 dBc in one sample and -87.2 to -97.3 dBc in the
others, with SFDR 83.6 dBc and SNDR 82.5 dB at worst (doc/notes/hunt-dac-edge-charge.md;
signoff/pending, dacsw-mismatch-isi).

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
generator and times clk to ckl. The DAC deck toggles all seven DAC1 units and one DAC2 unit every
period, each on its own switch into a virtual ground at the references' midpoint, and reads the
delay from sel to a switch's outputs and the charge that each edge of each unit adds beyond its
static current (a 20 ps step ceiling). The model adds that charge to the integrator's capacitor at
every edge of that unit, whichever way it goes, which is how the switch cell's remaining
asymmetry turns into the even harmonics of the transistors (doc/notes/hunt-dac-edge-charge.md).
The dc, model and harmonics benches make their own block runs with the same code.

| Parameter from block runs | tt | ss | ff |
|---|---|---|---|
| Rin a side (kOhm) | 36 | 39.52 | 31.96 |
| C1 a side (pF) | 7.928 | 8.854 | 7.051 |
| Op-amp 1 DC gain (V/V) | 3.478e+04 | 5.099e+04 | 1.248e+04 |
| Op-amp 1 GBW with its load (MHz) | 45.15 | 37.2 | 55.1 |
| Op-amp 1 offset (uV) | -1.666 | -1.183 | -4.109 |
| int1 swing, differential (V) | 0.7253 | 0.8512 | 0.5654 |
| R2 a side (kOhm) | 17.2 | 18.88 | 15.27 |
| C2 a side (pF) | 3.998 | 4.494 | 3.528 |
| Rz a side (kOhm) | 11.08 | 12.16 | 9.826 |
| Op-amp 2 DC gain (V/V) | 2.741e+04 | 4.683e+04 | 7856 |
| Op-amp 2 GBW with its load (MHz) | 70.16 | 59.82 | 80.35 |
| int2 swing, differential (V) | 0.6552 | 0.8396 | 0.4816 |
| DAC delay after the falling edge (ns) | 1.376 | 2.096 | 1.046 |
| Input noise to 125 kHz (uVrms) | 21.76 | 20.06 | 22.59 |
| Charge of a DAC2 unit's edge (aC) | -0.7858 | -4.707 | 3.085 |
| DAC1 units a side (kOhm) | 252.15 to 252.15 | 276.77 to 276.77 | 223.86 to 223.86 |
| DAC2 units a side (kOhm) | 355.16 to 355.16 | 386.64 to 386.64 | 317.94 to 317.94 |
| Charge of a DAC1 unit's edge (aC) | -0.01714 to -0.01714 | -5.8693 to -5.8693 | 6.2394 to 6.2394 |
| Largest threshold error, ladder and comparator (mV) | 0.59 | 0.12 | 0.82 |

The parameters are read from model/tt, model/ss and model/ff (model_dwa.params). At the corners the
units carry no mismatch. Over the ten mismatch samples the DAC1 units scatter by 0.029 % (sigma
over each sample's mean, averaged over the samples) and the DAC2 units by 0.058 %. The charge of a
DAC1 unit's edge ranges from -85 to +116 aC over those samples, and its mean over the seven units,
which is what the loop sees after rotation, from -39.6 to +34.6 aC.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| SNDR at -3 dBFS near 20 kHz, noise included (dB) | 85.75 | 82.87 | 86.44 | model |
| In-band SFDR (dBc) | 99.82 | 89.54 | 99.26 | model |
| int2 peak at the sampling edges, differential (V) | 0.248 | 0.235 | 0.332 | model |
| int1 gain per period k1 | 0.219 | 0.179 | 0.277 | model |

| Mismatch sample at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 83.30 | 80.77 | 83.78 | 82.05 | 85.65 | 81.02 | 82.32 | 85.11 | 84.27 | 85.11 |
| SFDR, DWA (dBc) | 87.51 | 82.93 | 90.50 | 85.17 | 101.38 | 84.08 | 85.46 | 98.61 | 91.00 | 97.92 |
| SFDR, thermometer order (dBc) | 81.46 | 88.11 | 85.20 | 84.75 | 85.93 | 85.74 | 84.51 | 92.87 | 83.93 | 91.60 |
| SFDR gain over thermometer order (dB) | 5.68 | -4.93 | 5.74 | -0.14 | 14.29 | -1.67 | 0.82 | 6.29 | 7.73 | 13.03 |

Each run is 65536 cycles at -3 dBFS on prime bin 83 (20.26 kHz) with a Hann window, after 64
settling cycles. The gain over thermometer order compares 262144-cycle records of both orders with
the same errors (R8). It stays under the stretch row's 20 dB: the drawn DAC1 matches so well that
thermometer order already reaches 81 to 93 dBc, and now that each unit carries its own edge
charge, the charges' mean over the units makes an even harmonic in both orders that rotation does
not shape, which sets the largest spur of the worst samples (doc/notes/model-sfdr-gain-stretch.md,
doc/notes/hunt-dac-edge-charge.md). The SNDR of the mismatch samples (80.77 dB at worst) is not a
row; the sndr row is judged at the corners.

![Model spectrum at the worst corner](img/model_spectrum.png)

![DWA against thermometer order](img/dwa_thermometer.png)

Both plots are drawn by tools/plot_datasheet.py from model/ss (model_dwa.txt) and model/tt_sample_1
(the two long records) of this run. The nominal-parameter sweeps of d, RC, threshold errors and DAC
delay are in doc/model_sweep.md (`make model-sweep`).

## Integrators and op-amps

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Op-amp 1 loop gain crossover (MHz) | 39.1 | 33.2 | 45.0 | stab1 |
| Op-amp 1 phase margin (deg) | 74.1 | 78.4 | 68.9 | stab1 |
| Op-amp 1 phase margin, int1 alone on its bench (deg) | 74.3 | 78.9 | 64.0 | int1_loop |
| Op-amp 1 common-mode loop phase margin (deg) | 62.5 | 65.6 | 59.6 | stab1 |
| Op-amp 2 loop gain crossover (MHz) | 36.0 | 30.5 | 41.1 | stab2 |
| Op-amp 2 phase margin (deg) | 69.5 | 69.2 | 69.9 | stab2 |
| Op-amp 2 common-mode loop phase margin (deg) | 61.1 | 68.5 | 54.6 | stab2 |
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
(noise_density.data) of this run.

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
| Self-checking bench, checks and failures | 671,994 checks, 0 failures | logic (Verilator) |
| Outputs sampled after the first reset edge, unknown bits | 564 samples, 0 unknown | logic (Icarus) |
| Worst setup slack, slow (ss, 100 C, 1.60 V) / fast (ff, -40 C, 1.95 V), 5 % derate (ns) | 0.123 / 1.026 | flow |
| Worst hold slack, slow / fast (ns) | 1.117 / 0.397 | flow |
| Route DRC, antenna and unrouted nets | 0, 0, 0 | flow |
| Cells, without fill and taps / cell area | 143 / 1,267.5 um2 | flow |

The Verilator bench checks every output after every falling edge against a reference model written
apart from the RTL (a C++ class that walks the unit list), over all codes from every pointer,
pointer wrap, runs of codes 0 and 7, all 128 thermometer patterns with bubbles, 100,000 random
cycles with a fixed seed and reset asserted in mid-run. It also checks, without the reference, that
over 7 cycles of a constant code k every unit is used exactly k times. The Icarus test starts from
unknown state and counts X or Z on any output after the first falling edge with rst_n low.

The flow is the kit's stock OpenROAD flow (flow/run.sh, flow/config.mk, sky130hd) with a 16 MHz
clock on the falling-edge registers. therm and rst_n arrive 20 ns after the rising edge
(the comparators' 17 ns decision at the slowest crossing plus latch and wiring), and the outputs must
reach the DAC drivers 1.5 ns after the falling edge. flow/check.tcl times the routed database at
both corners with the 5 % derate and the flow's extracted parasitics. The worst setup path runs
from the register of sel2[3] to the port dout[2] at slow: 0.59 ns of clock tree and 0.78 ns of
clock-to-output. Synthesis merges dout[2] and sel2[3], which always hold the same value, so the
design has 19 flip-flops. The routed logic's output delay and the DAC switch's delay together can
exceed the excess-loop-delay budget (design review F1). rst_n gets the same 20 ns budget as therm,
so it must come synchronous to clk (F2).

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
(doc/crossed_corners.md, `make crossed`, 2026-12-21). Every locked row is met there, op-amp 2's
common-mode loop keeps 53.9 degrees or more, and the comparator meets its 5 mV offset budget in
every mismatch sample after two mends. Still open: the ladder taps' common-mode kick (up to
19.6 mV against a 5 mV criterion) and the quantizer's decision scatter in the modulator (up to
19.4 mV), both on signoff/pending. The model prices the scatter: with nominal
parameters, thresholds moved alternately by 19.4 and 32.8 mV give an SQNR of 85.3 and 82.5 dB
against 90.6 (doc/model_sweep.md).

## Open items

signoff/pending lists what is unmet: the ladder taps' common-mode kick and the quantizer's decision
scatter at the crossed corners, the excess-loop-delay budget with the routed logic, the 87 dB
quantization-noise budget at long RC in the nominal model sweep, the stretch row
sfdr_over_thermometer, the DAC edge charge under mismatch and from the logic's own edges, the
model's noise shaping at ff and odd harmonics at ss, the long transistor spectrum, the transistor
sine that CI does not rerun, and the drawn int2 and quantizer. Each row gives its figure and the
run that made it.

## Blocks

| Cell | Contents |
|---|---|
| bias | Constant-gm reference with start-up, two 10 uA sinks |
| int1 | opamp1, Rin = 36 kOhm, 14 DAC1 units of 252 kOhm, C1 = 7.6 pF |
| int2 | opamp2, R2 = 17.2 kOhm, 14 DAC2 units of 355 kOhm, C2 = 4.0 pF in series with Rz = 11.1 kOhm |
| dacsw | Switches of one DAC unit (lvt PMOS to vrefp in a vrefp well, NMOS to vrefn) with skewed break-before-make drivers; the select inverters are sized so that both edges of op - on carry the same charge (doc/notes/hunt-dac-edge-charge.md) |
| ladder | 28 res_high_po units from vrefp to vrefn, taps t0 to t6 with MIM decoupling, t3 is vcm |
| comparator | PMOS-input StrongARM with a signal and a reference pair, skewed output inverters, and an SR latch |
| clkgen | Clock buffers for the comparators (ckc) and the logic (ckl) |
| rtl/dwa_core.sv | Population count, DWA pointer, rotated and thermometer selects, falling-edge registers |
| rtl/dwa.sv | d_cosim wrapper of dwa_core with one input and one output vector |
