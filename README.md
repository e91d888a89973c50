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
comparators decide on the rising clock edge. The logic and every DAC unit register on ckd, a
phase of the falling edge from the clock generator, so both NRZ DACs switch half a period plus
about 1 ns after the decision, all units at once from a shared make enable. The resistor Rz in
series with C2 cancels that delay.

## Results

The table is spec/table.md of `signoff run signoff/moodsm.toml` in `.ci/run` on a clean clone of
commit 49d337e (2026-12-22), with a column added for the view that each row is judged on. int1 is
simulated from its extracted layout in every transistor run of that configuration, and every other
cell from its schematic with junction areas and estimated wire loads. signoff's status says "on the
schematic" for these mixed netlists. The SNDR and SFDR rows are the model's; the transistors' own
harmonics are below.

| Row | Limit | Worst | Unit | Where | View | Status |
|---|---|---|---|---|---|---|
| Mean code error at +-0.5 FS, 128 cycles after 32 | at most 1 | 0.2232 | % FS | tt dcin=0.5 | transistors | met |
| Mean code error at +-0.5 FS with device mismatch | at most 1 | 0.2232 | % FS | tt dcin=-0.5 sample 1 | transistors | met |
| Fitted amplitude error of a -3 dBFS 125 kHz sine | at most 1 | 0.0444 | % FS | tt | transistors | met |
| Supply current at typical, references excluded | at most 1.5 | 0.8291 | mA | tt dcin=0.0 | transistors | met |
| Mean code of model and transistors at three DC inputs | at most 0.5 | 0.1323 | % FS | tt dcin=0.5 | model against transistors | met |
| Input-referred noise, 10 Hz to 125 kHz (.noise estimate) | at most 30 | 22.382 | uVrms | ff | transistors | met |
| First op-amp phase margin with its integrator load | at least 55 | 68.884 | deg | ff | transistors | met |
| First op-amp common-mode loop phase margin | at least 45 | 59.637 | deg | ff | transistors | met |
| Second op-amp phase margin with its integrator load | at least 55 | 69.101 | deg | ss | transistors | met |
| Second op-amp common-mode loop phase margin | at least 45 | 54.614 | deg | ff | transistors | met |
| Bias generator settling after a supply ramp | at most 20 | 0.31 | us | ss ramp_us=1 | transistors | met |
| SNDR at -3 dBFS, noise included | at least 78 | 83.6 | dB | ss | model | met |
| In-band SFDR at -3 dBFS with the drawn DAC array's mismatch | at least 80 | 94.03 | dBc | tt sample 6 | model | met |
| Stretch: SFDR gain of rotation over fixed thermometer order, same errors | at least 20 | 1.13 | dB | tt sample 8 | model | missed (stretch, listed on signoff/pending) |
| Stretch: SNDR at -3 dBFS at typical | at least 82 | 85.89 | dB | tt | model | met (stretch) |
| Self-checking bench failures of the rotation logic | at most 0 | 0 | | | RTL, Verilator | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | | | RTL, Icarus | met |
| Worst setup slack at slow and fast corners, 5 % derate | at least 0 | 0.2225 | ns | slow | routed, sky130hd | met |
| Worst hold slack at slow and fast corners, 5 % derate | at least 0 | 0.3328 | ns | fast | routed, sky130hd | met |
| Routing and antenna violations of the routed logic | at most 0 | 0 | | | routed, sky130hd | met |
| Worst SNDR over ten mismatch samples at each corner | at least 78 | 80.83 | dB | ss | model | met |
| Stretch: the same against the architecture's 81 dB budget | at least 81 | 80.83 | dB | ss | model | missed (stretch, listed on signoff/pending) |
| Worst in-band SFDR over ten mismatch samples at each corner | at least 80 | 85 | dBc | ss | model | met |
| Largest in-band harmonic over ten mismatch samples at each corner | at most -85 | -84.75 | dBc | ss | model | missed (listed on signoff/pending) |

In that run signoff/int1.toml ended SIGNOFF PASS: it checks DRC, LVS and pm_int1 on the extracted
int1 alone (78,376 um2), and its layout fault was caught by LVS. signoff/dacsw.toml ended SIGNOFF
OPEN: the retimed DAC unit is not drawn, and its rows, met on the schematic, stand on
signoff/pending. signoff/moodsm.toml ended SIGNOFF OPEN, with every unmet row on signoff/pending.
Its six planted faults were caught: bias_kick_gate (bias_startup), miller_cap_bypass
(pm_opamp1), dac2_unit_width (the model's sndr), logic_pointer_wrap (logic_bench), model_rz_halved
(the model against the recorded transistor harmonics) and model_no_edge_charge (the model against
the recorded cell variant). The largest harmonic over the model's mismatch samples misses -85 dBc
at ss by 0.25 dB, from the model's own odd harmonics there. The datasheet (doc/datasheet.md) has
every row at every corner, the model's parameters and the plots.

Each DAC unit now retimes its select at its own switches (doc/notes/dacsw-retime.md), so the
sfdr row's worst sample rose from 82.93 to 94.03 dBc, and sndr at ss from 82.87 to 83.60 dB. On
the schematic a DAC1 unit's symmetric edge charge has a sigma of 4.2 to 6.4 aC over mismatch at
tt, ss and ff, against 45 aC before.

### Harmonics on transistors

A whole-modulator sine on transistors, -3 dBFS at 27.34 kHz, read by a fit over two 576-cycle
halves (`make harmonics-corners` on the retimed circuit, 2026-12-22, doc/harmonics.md). CI does
not rerun it (5,200 to 6,100 s of CPU a corner): it reruns the model on the recorded runs, holds
both to the limits, and checks that the recorded runs are of the circuit it signs off
(tools/harmonics_cases.py, run on the same CI run's folder after it ended).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| HD2, transistors / model (dBc) | -50.1 / -106.6 | -102.8 / -97.4 | -109.3 / -112.0 | transistors <= -85 |
| HD3, transistors / model (dBc) | -54.1 / -93.9 | -90.2 / -92.7 | -101.3 / -102.3 | transistors <= -85 |
| Largest in-band complex gap, model against transistors (dBc) | -50.1 | -88.3 | -94.2 | <= -85 |
| Gap in shaped noise (dB) | 0.91 | 0.43 | 0.97 | <= 2 |

At tt the inverted half parts from a sine for about 140 cycles, and the fit turns that into the
tt column's harmonics. A rerun of that stretch with a tighter solver (1 ns ceiling, reltol 1e-4)
shows no such part, so it is the default solver's; the whole tight run was not made. CI holds tt
as an expected failure and the item is on signoff/pending (harmonics-tt-inverted-half).

## Views

| View | Where | Built or run by |
|---|---|---|
| Schematics | cells/*.sch, one leaf cell a file | `make netlist` (xschem) |
| Netlist | netlist/moodsm.spice, the hand-written modulator | every transistor bench |
| Layout | layout/int1.tcl and layout/opamp1.tcl, Magic | `make layout`, then signoff extracts it |
| Model | model/*.sv, the loop in real numbers around rtl/dwa_core.sv; moodsm/blocks.py simulates its parameters from the cells | `make model` (Verilator), the model and dc benches |
| Logic | rtl/dwa_core.sv and its d_cosim wrapper rtl/dwa.sv; testbenches in logic/ | `make logic`, the logic bench |
| Flow | flow/, the kit's stock OpenROAD flow on dwa_core (sky130hd) | `make flow`, the flow bench |

## Commands

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, builds the logic library for d_cosim and the model, draws int1 (build/gds/int1.gds), and runs the sine demo at tt |
| `make test` | Runs the unit tests, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs what it needs and calls `make test`. Longer runs stay out of CI: `make crossed`
runs each block's shortest bench at ten crossed corners (doc/crossed_corners.md), `make
model-sweep` runs the model over the coefficient scaling, RC, threshold errors and DAC delay
(doc/model_sweep.md), and `make cpu-compare` times the 160-cycle dc run against the first
landing's (CPU time, below). `make harmonics-corners` runs the harmonics bench at tt, ss and ff
(about 17,000 s of CPU, doc/harmonics.md), and `make harmonics-case` then writes each corner's
run into tests/cases/, which CI holds the model to. `make harmonics-skew` runs it at tt with late
rising selects, `make harmonics-tight` with a tighter solver, and `make harmonics-variant
VARIANT=tests/cases/NAME.patch` runs a cell variant in a copy of the tree and records it. `make
spectrum` runs 4096 transistor cycles at each corner beside the model (about 24,000 s of CPU a
corner; not yet run to the end). `make layout-plot` draws doc/img/int1_layout.png from the built
GDS.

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
| rtl/ | dwa_core.sv, the rotation logic, and dwa.sv, its wrapper for ngspice's d_cosim |
| model/ | the real-number loop model, its harness, a runner and the nominal sweeps |
| logic/ | the Verilator testbench with its reference model, and the Icarus reset test |
| flow/ | configuration, constraints and script of the stock OpenROAD flow |
| benches/ | ngspice decks, the dc, sine, kick, model, harmonics, logic and flow command benches, and the block decks of the crossed corners |
| moodsm/ | measurement code (means, sine fit, offset and gain, decisions, spectra, the harmonic fit), the model's block runs and runner, with tests in tests/ |
| signoff/ | the three configurations (moodsm, int1, dacsw), their copies of the locked limits, and the pending list |
| sweeps/ | crossed.toml, the crossed corners, and harmonics.toml, the transistor sines too long for CI |
| tests/ | unit tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tools/ | the scripts that draw the plots, build the crossed-corner and datasheet tables and time the dc run |
| doc/ | datasheet, design review table, crossed corners, harmonics on transistors and design notes |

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

The whole of `.ci/run` on a clean clone of 49d337e with 8 cores (2026-12-22) took 3,078 s and
16,664 s of CPU (GNU time, as .ci/run prints it: 16,405 s user, 259 s system), against an aim of
9,000 s and 30 minutes (signoff/pending, ci-cpu-budget). One other ngspice run shared the machine
at nice 10 for the whole run. In that run the model bench's corner runs took 118, 122 and 75 s
of block runs and 920, 1,005 and 722 s for their ten mismatch samples at tt, ss and ff, which now
run three at a time; signoff's spec stage of signoff/moodsm.toml took 1,653 s of wall time and
its faults 1,178 s, most of it dac2_unit_width, whose patched copy reruns the model bench with its
samples at the three corners. The first CI run of this work (31d8513), in which that fault did not
apply and the samples ran one after another, took 1,887 s and 11,266 s of CPU; there the 15 dc
transistor runs took 4,383 s of CPU and signoff's ten model samples at tt 1,173 s. The harmonics
bench's transistor sine would add about 16,800 s for tt, ss and ff (doc/harmonics.md), so CI holds
the model to its recorded runs instead of rerunning it (signoff/pending, harmonics-in-ci).
