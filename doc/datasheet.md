# moodsm datasheet (first cut, schematic)

moodsm converts a differential input of up to 1.0 V peak into a 3-bit code at 16 MHz. The loop is
second order, continuous time, with an NRZ feedback DAC delayed by half a period and a resistor in
series with the second integrating capacitor to cancel that delay. The first DAC is rotated by
data-weighted averaging and the second is in fixed thermometer order. Every figure below is from the
schematic netlists with junction areas and estimated wire loads. Nothing is drawn or extracted yet.

All figures come from one `signoff run signoff/moodsm.toml` in `.ci/run` on a clean clone of the
first-cut design, except where a row names another run.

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
| Code error at -0.5 FS (% FS) | 0.00 | 0.00 | 0.22 | dc |
| Charge-balanced mean at +0.5 FS | 0.49994 | 0.49972 | 0.50050 | dc |
| Worst code error of 3 mismatch samples at +-0.5 FS (% FS) | 0.67 | | | dc |
| Fitted amplitude error, -3 dBFS at fclk/128 (% FS) | 0.117 | | | sine |
| Supply current at dcin = 0, references excluded (mA) | 0.775 | 0.504 | 1.275 | dc |
| int1 gain per period k1, fitted in the run | 0.223 | 0.181 | 0.284 | dc |
| DAC switch on-resistance, worst side (ohm) | 179 | 191 | 211 | dc |

A 128-cycle plain mean moves in steps of 0.22 % FS, so the dc figures are whole steps. The
charge-balanced mean corrects the plain mean by int1's output change over the window and by the
half-period DAC term, and lies within 0.06 % FS of the input at every corner.

The sine run shows int1 at 0.147 V and int2 at 0.218 V differential peak a side. With common mode
included, int2 reaches 0.387 V from vcm for about 2 ns after each falling clock edge, when the
comparators reset (doc/notes/int2-reset-kick.md).

![Sine run at tt](img/sine_tt.png)

The plot is drawn by tools/plot_sine.py from the folder of `signoff sim signoff/moodsm.toml sine
--corner tt`.

## Integrators and op-amps

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Op-amp 1 loop gain crossover (MHz) | 40.6 | 34.0 | 47.8 | stab1 |
| Op-amp 1 phase margin (deg) | 73.5 | 76.7 | 69.2 | stab1 |
| Op-amp 1 common-mode loop phase margin (deg) | 69.5 | 72.1 | 66.9 | stab1 |
| Op-amp 2 loop gain crossover (MHz) | 36.0 | 30.5 | 41.1 | stab2 |
| Op-amp 2 phase margin (deg) | 69.5 | 69.2 | 69.9 | stab2 |
| Op-amp 2 common-mode loop phase margin (deg) | 61.1 | 68.5 | 54.5 | stab2 |
| Input tail Vsd margin to saturation, op-amp 1 (V) | 0.51 | 0.22 | 0.76 | stab1 |
| CMFB tail margin, op-amp 1 (V) | 0.45 | 0.17 | 0.70 | stab1 |
| Output common mode (V) | 0.487 | 0.516 | 0.457 | stab1 |
| Input-referred noise, 10 Hz to 125 kHz (uVrms, .noise estimate) | 21.5 | 19.9 | 22.4 | noise |

The loops are broken with Tian's method: the differential loop at fbp/fbn and the common-mode loop
between the sense and cmfb ports. ngspice has no periodic noise analysis, so the noise figure is a
.noise estimate of int1 with int2 as its load, static DAC switches and both op-amps held at their
operating points.

## Bias

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Output current ib1 (uA) | 10.09 | 6.90 | 14.33 | startup |
| Settling after a 1 us supply ramp (us) | 0.17 | 0.30 | 0.06 | startup |
| Settling after a 1 ms supply ramp (us) | 0 | 0 | 0 | startup |

After the 1 ms ramp the bias is within 5 % of its final current before vdd reaches 90 %.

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
| comparator | PMOS-input StrongARM with an SR latch |
| clkgen | Clock buffers for the comparators (ckc) and the logic (ckl) |
| rtl/dwa.sv | Population count, DWA pointer, rotated and thermometer selects, falling-edge registers |
