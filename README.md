# moodsm

moodsm is a second-order continuous-time delta-sigma modulator for the precision ADC channel of a
SKY130 microcontroller. A 3-bit flash quantizer runs at 16 MHz over a 125 kHz band (OSR 64), and the
first feedback DAC is rotated by data-weighted averaging so that the mismatch of its seven unit
resistors is first-order shaped. The target is 78 dB SNDR at -3 dBFS with a 1.0 V differential full
scale, from a 1.62 to 1.98 V supply over -40 to 85 C.

```
 inp/inn --Rin--+--[int1]--+--R2--+--[int2 + Rz]--+--> 7 comparators --> SR latches --> dwa logic
                |          |      |               |      (ladder taps)               |    |    |
            DAC1 (rotated) |   DAC2 (thermometer) |                          sel1[6:0] sel2 dout[2:0]
                ^----------|------^---------------|--------------------------------+    |
                           +----------------------+-------------------------------------+
```

Both integrators are active-RC around a fully differential two-stage op-amp (PMOS-input folded
cascode, Miller-compensated second stage with a nulling resistor, resistive-sense CMFB). The
comparators decide on the rising clock edge, the logic registers on the falling edge, and both NRZ
DACs switch half a period later. The resistor Rz in series with C2 cancels that half-period delay.

## Results

The table is spec/table.md of `signoff run signoff/moodsm.toml` in `.ci/run` on a clean clone of
this tree (2026-12-21). int1 is simulated from its extracted layout in every run of that
configuration (its build/signoff/moodsm/spec/*/cells.spice holds the 214 extracted resistor
segments), and every other cell from its schematic with junction areas and estimated wire loads.
signoff's status says "on the schematic" for these mixed netlists; the Netlist column says which
cells were drawn.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Mean code error at +-0.5 FS, 128 cycles after 32 (transistors) | at most 1 | 0.2232 | % FS | ff dcin=0.5 | int1 extracted | met |
| Mean code error at +-0.5 FS with device mismatch (transistors) | at most 1 | 0.2232 | % FS | tt dcin=-0.5 sample 1 | int1 extracted | met |
| Fitted amplitude error of a -3 dBFS 125 kHz sine (transistors) | at most 1 | 0.0625 | % FS | tt | int1 extracted | met |
| Supply current at typical, references excluded (transistors) | at most 1.5 | 0.7605 | mA | tt dcin=0.0 | int1 extracted | met |
| Mean code of model and transistors at three DC inputs | at most 0.5 | | % FS | | | not measured (no model yet) |
| Input-referred noise, 10 Hz to 125 kHz (.noise estimate) | at most 30 | 22.382 | uVrms | ff | int1 extracted | met |
| First op-amp phase margin with its integrator load | at least 55 | 68.931 | deg | ff | int1 extracted | met |
| First op-amp common-mode loop phase margin | at least 45 | 59.643 | deg | ff | int1 extracted | met |
| Second op-amp phase margin with its integrator load | at least 55 | 69.23 | deg | ss | int1 extracted | met |
| Second op-amp common-mode loop phase margin | at least 45 | 54.575 | deg | ff | int1 extracted | met |
| Bias generator settling after a supply ramp | at most 20 | 0.31 | us | ss ramp_us=1 | int1 extracted | met |
| SNDR at -3 dBFS, noise included (model) | at least 78 | | dB | | | not measured (no model yet) |
| In-band SFDR at -3 dBFS with the drawn DAC array's mismatch (model) | at least 80 | | dBc | | | not measured (no model yet) |
| Stretch: SFDR gain of rotation over thermometer order (model) | at least 20 | | dB | | | not measured (no model yet) |
| Stretch: SNDR at -3 dBFS at typical (model) | at least 82 | | dB | | | not measured (no model yet) |
| Logic bench failures, reset unknowns, flow slack and violations | 0, 0, 0 ns, 0 | | | | | not measured (not built yet) |

The verdict of that run is SIGNOFF OPEN: every row that is not met is on the pending list. The
same run of `signoff run signoff/int1.toml` ended SIGNOFF PASS: DRC and LVS clean, pm_int1 met on
the extracted int1 alone at tt, ss and ff, and the planted layout fault caught; int1 is 78,376 um2.
The planted faults bias_kick_gate and miller_cap_bypass were caught in signoff/moodsm.toml. The
datasheet (doc/datasheet.md) has the figures of each corner, and doc/crossed_corners.md the ten
crossed corners.

## Commands

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, builds the logic library for d_cosim, draws int1 (build/gds/int1.gds), and runs the sine demo at tt |
| `make test` | Runs the unit tests, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs what it needs and calls `make test`. Longer runs stay out of CI: `make crossed`
runs each block's shortest bench at ten crossed corners (doc/crossed_corners.md), and
`make cpu-compare` times the 160-cycle dc run against the first landing's (CPU time, below).
`make layout-plot` draws doc/img/int1_layout.png from the built GDS.

## Sign-off

The project needs `signoff`, which runs the benches at the corners of
signoff/moodsm.limits.toml and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending, which CI prints. Each row there gives its measured figure or the
reason why there is none.

## Ports

The top cell is `moodsm vdd vss vrefp vrefn inp inn clk rst_n dout2 dout1 dout0`. The datasheet
(doc/datasheet.md) gives the function of each port and the operating conditions.

## Layout

The first integrator is drawn in Magic by layout/int1.tcl (with layout/opamp1.tcl for its
op-amp), from the kit's device generators and with no router: opamp1 with a common-centroid,
interdigitated input pair and dummies, its fold sinks, loads and mirrors matched the same way,
inside a guard ring; one res_high_po array holding Rin and the 14 DAC1 units, interleaved so that
each side's units share a centroid, with dummy strips at both ends, every unit its own device split
into equal 76.95 um segments; and C1 as common-centroid MIM units (ABBA) with symmetric routing.
The cell is 295.95 x 264.83 um (78,376 um2). `signoff run signoff/int1.toml` checks DRC, LVS and
the op-amp's phase margin with the extracted int1 alone (pm_int1), and every bench of
signoff/moodsm.toml simulates the extracted int1.

![int1 layout](doc/img/int1_layout.png)

The picture is drawn by tools/plot_layout.py from build/gds/int1.gds (`make layout-plot`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols of the leaf cells: bias, int1 (with opamp1), int2 (with opamp2), dacsw, ladder, comparator, clkgen |
| netlist/ | moodsm.spice, the hand-written modulator |
| layout/ | Magic Tcl scripts that draw int1 and its op-amp |
| rtl/ | dwa.sv, the rotation logic run in ngspice through d_cosim with Verilator |
| benches/ | ngspice decks and the dc, sine and kick measurement scripts, and the block decks of the crossed corners |
| moodsm/ | measurement code (sine fit, plain and charge-balanced means, offset and gain, decisions), with tests in tests/ |
| signoff/ | the two configurations (moodsm, int1), their copies of the locked limits, and the pending list |
| sweeps/ | crossed.toml, the crossed corners, outside CI |
| tests/ | unit tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tools/ | the scripts that draw the plots, build the crossed-corner tables and time the dc run |
| doc/ | datasheet, design review table, crossed corners and design notes |

## CPU time

The whole-modulator transients (dc, sine and the kick bench) run on KLU with a 1 pC charge
tolerance and a 4 ns step ceiling (doc/notes/sim-transient-cost.md). `make cpu-compare` runs the
160-cycle dc run at tt (dcin = -0.5) three times side by side on one machine. On 2026-12-21:

| Run | CPU (s) | Plain mean | Balanced mean | idd (mA) |
|---|---|---|---|---|
| first landing, default solver | 304.8 | -0.5 | -0.50040 | 0.7632 |
| first landing, new options | 82.2 | -0.5 | -0.50033 | 0.7638 |
| this design, int1 extracted | 143.4 | -0.5 | -0.50045 | 0.7490 |

So the options take 0.270 of the CPU on the first landing's netlist, and this design with the
extracted int1 takes 0.470 of the first landing's. A run of the same script under load (five more
runs on the machine) gave 0.296 and 0.513. The idd of this design differs because the design
changed (the drawn int1, the comparator, the DAC switch), not the solver.

The whole of `.ci/run` took 646 s on a clean clone with 8 cores (2026-12-21), against 1030 s for
the first landing. The 15 dc runs of that CI took 201 to 247 s of CPU each (cpu_s), eight at a
time. The run used 4,152 s of CPU in all, so a 2-core machine would need about 35 minutes.
