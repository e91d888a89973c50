# moodsm datasheet (transistors, int1 drawn and extracted)

moodsm converts a differential input of up to 1.0 V peak into a 3-bit code at 16 MHz. The loop is
second order, continuous time, with an NRZ feedback DAC delayed by half a period and a resistor in
series with the second integrating capacitor to cancel that delay. The first DAC is rotated by
data-weighted averaging and the second is in fixed thermometer order. The first integrator (int1,
with op-amp 1, Rin, the 14 DAC1 units and C1) is drawn in Magic, and every figure below is simulated
with its extracted netlist; every other cell is simulated from its schematic with junction areas and
estimated wire loads. The model, and with it SNDR and SFDR, comes later.

All figures come from one run of `.ci/run` on a clean clone of this tree on 2026-12-21
(`signoff run signoff/moodsm.toml` and `signoff run signoff/int1.toml`), except where a row or
paragraph names another run.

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

## Conversion

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Code error at +0.5 FS, plain 128-cycle mean (% FS) | 0.00 | 0.00 | 0.22 | dc |
| Code error at -0.5 FS (% FS) | 0.00 | 0.00 | 0.00 | dc |
| Charge-balanced mean at +0.5 FS | 0.49996 | 0.49989 | 0.49991 | dc |
| Charge-balanced mean at -0.5 FS | -0.50045 | -0.49993 | -0.50052 | dc |
| Worst code error of 3 mismatch samples at +-0.5 FS (% FS) | 0.22 | | | dc |
| Op-amp 1 input offset, nominal / mismatch samples 1, 2, 3 (mV) | -0.009 / -1.49, -0.14, -0.09 | -0.006 | -0.022 | dc |
| DAC1 gain error, nominal / mismatch samples 1, 2, 3 (%) | -0.058 / -0.043, 0.056, -0.016 | -0.057 | -0.065 | dc |
| Fitted amplitude error, -3 dBFS at fclk/128 (% FS) | 0.0625 | | | sine |
| Supply current at dcin = 0, references excluded (mA) | 0.761 | 0.505 | 1.171 | dc |
| int1 gain per period k1, fitted in the run, dcin = 0 | 0.215 | 0.174 | 0.271 | dc |
| DAC switch on-resistance, worst side (ohm) | 162 | 191 | 151 | dc |
| Ron over Ru1 (%) | 0.064 | 0.076 | 0.060 | dc |

A 128-cycle plain mean moves in steps of 0.22 % FS, so the dc figures are whole steps. The
charge-balanced mean corrects the plain mean by int1's output change over the window and by the
half-period DAC term, and lies within 0.09 % FS of the input at every corner. The dc bench finds
op-amp 1's offset and DAC1's gain apart, from an operating point with a servo on int1's input
(R7), so that a missed dc_error_mismatch can be traced to one or the other.

The sine run shows int1 at 0.145 V and int2 at 0.192 V differential peak a side. With common mode
included, int2 reaches 0.344 V from vcm (int2_peak_v), which is the common-mode kick at each
comparator reset (doc/notes/int2-reset-kick.md). The crossed-corner sweep shows that this kick
moves no decision further than the quantizer does without it (doc/crossed_corners.md).

![Sine run at tt](img/sine_tt.png)

The plot is drawn by tools/plot_sine.py from the sine run folder of that CI run
(build/signoff/moodsm/spec/sine/tt).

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

## Bias

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Output current ib1 (uA) | 10.08 | 6.95 | 14.34 | startup |
| Settling after a 1 us supply ramp (us) | 0.17 | 0.31 | 0.06 | startup |
| Settling after a 1 ms supply ramp (us) | 0 | 0 | 0 | startup |

After the 1 ms ramp the bias is within 5 % of its final current before vdd reaches 90 %. A bias
that never starts prints the span simulated after the ramp as its settling time (L1).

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
19.4 mV), both on signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Differential input |
| vrefp, vrefn | in | References |
| clk | in | Clock, the comparators decide on its rising edge |
| rst_n | in | Reset, active low, sampled on the falling edge. The DACs alternate codes 3 and 4 while it is held |
| dout2, dout1, dout0 | out | Code k = 0 to 7, valid from the falling edge after each decision |
| vdd, vss | supply | |

## Blocks

| Cell | Contents |
|---|---|
| bias | Constant-gm reference with start-up, two 10 uA sinks |
| int1 | opamp1, Rin = 36 kOhm, 14 DAC1 units of 252 kOhm, C1 = 7.6 pF |
| int2 | opamp2, R2 = 17.2 kOhm, 14 DAC2 units of 355 kOhm, C2 = 4.0 pF in series with Rz = 11.1 kOhm |
| dacsw | Switches of one DAC unit (lvt PMOS to vrefp in a vrefp well, NMOS to vrefn) with skewed drivers |
| ladder | 28 res_high_po units from vrefp to vrefn, taps t0 to t6 with MIM decoupling, t3 is vcm |
| comparator | PMOS-input StrongARM with a signal and a reference pair, skewed output inverters, and an SR latch |
| clkgen | Clock buffers for the comparators (ckc) and the logic (ckl) |
| rtl/dwa.sv | Population count, DWA pointer, rotated and thermometer selects, falling-edge registers |
