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

The table is spec/table.md of `signoff run signoff/moodsm.toml` in `.ci/run` on a clean clone.
Every figure is from the schematic netlists (with junction areas and estimated wire loads). Nothing
is drawn or extracted yet, so the rows that the specification sets on the extracted netlist (noise
and the first op-amp's phase margin) are printed on the schematic and their layout is pending.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Mean code error at +-0.5 FS, 128 cycles after 32 (transistors) | at most 1 | 0.2232 | % FS | ff dcin=-0.5 | met on the schematic |
| Mean code error at +-0.5 FS with device mismatch (transistors) | at most 1 | 0.6696 | % FS | tt dcin=0.5 sample 2 | met on the schematic |
| Fitted amplitude error of a -3 dBFS 125 kHz sine (transistors) | at most 1 | 0.117 | % FS | tt | met on the schematic |
| Supply current at typical, references excluded (transistors) | at most 1.5 | 0.7745 | mA | tt dcin=0.0 | met on the schematic |
| Mean code of model and transistors at three DC inputs | at most 0.5 | | % FS | | not measured (no model yet) |
| Input-referred noise, 10 Hz to 125 kHz (.noise estimate) | at most 30 | 22.374 | uVrms | ff | met on the schematic |
| First op-amp phase margin with its integrator load | at least 55 | 69.211 | deg | ff | met on the schematic |
| First op-amp common-mode loop phase margin | at least 45 | 66.85 | deg | ff | met on the schematic |
| Second op-amp phase margin with its integrator load | at least 55 | 69.226 | deg | ss | met on the schematic |
| Second op-amp common-mode loop phase margin | at least 45 | 54.505 | deg | ff | met on the schematic |
| Bias generator settling after a supply ramp | at most 20 | 0.298 | us | ss ramp_us=1 | met on the schematic |
| SNDR at -3 dBFS, noise included (model) | at least 78 | | dB | | not measured (no model yet) |
| In-band SFDR at -3 dBFS with the drawn DAC array's mismatch (model) | at least 80 | | dBc | | not measured (no model yet) |
| Stretch: SFDR gain of rotation over thermometer order (model) | at least 20 | | dB | | not measured (no model yet) |
| Stretch: SNDR at -3 dBFS at typical (model) | at least 82 | | dB | | not measured (no model yet) |
| Logic bench failures, reset unknowns, flow slack and violations | 0, 0, 0 ns, 0 | | | | not measured (not built yet) |

The verdict of that run is SIGNOFF OPEN: every row that is not met is on the pending list. The
datasheet (doc/datasheet.md) has the figures of each corner.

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

One 160-cycle whole-modulator run, the dc bench at tt with dcin = -0.5, took 324 s of CPU on one
core in the CI run (printed as cpu_s), against the plan's budget of 6 minutes. The other tt runs of
that bench took 345 to 409 s, so six of the nine exceeded the budget in that run. The same runs
took 288 to 353 s in an earlier CI run of the same design, so the figure moves by 10 to 20 % with
the load on the machine.

d_cosim and the clock edges force short time steps, so the transient runs with a 2 ns step
ceiling. In one run at tt (dcin = 0.5) that gave the same plain mean, a charge-balanced mean within
0.00001 FS and a supply current within 0.02 % of a 0.5 ns ceiling, for 15 % less CPU time.

The whole of `.ci/run` took 1030 s on a clean clone with 8 cores: the 15 dc runs, the sine run and
the short benches took 1006 s of it, and the two planted faults 10 s.
