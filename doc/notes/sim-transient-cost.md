# CPU time of the whole-modulator transient

The 160-cycle dc run took 324 to 409 s of CPU in the first landing's CI, and the drawn int1 made it
worse: its extracted netlist carries 134 transistors (every finger and dummy is its own device),
208 resistor segments and 1108 wiring capacitors, and the same deck took 626 to 645 s.

## Cause

A 20-cycle profile of the dc deck at tt showed about 150 accepted time points a cycle, a quarter of
all points rejected and close to four Newton iterations a point. Most points sat in the first 3 ns
after each clock edge, where the clock, comparator, latch and DAC-driver nodes switch. Their
capacitances are a few fF, so ngspice's default charge tolerance (chgtol = 10 fC) made their
edges set the step. The rest of each period ran at the 2 ns step ceiling. The default sparse
solver spent 17 % of the time factoring.

## Fix

The transient decks (dc, sine and the kick bench) now run with `.option klu chgtol=1e-12` and a
4 ns step ceiling (`tran 2n stop 0 4n`). KLU alone gave the same figures for 16 % less CPU. The
charge tolerance removes most edge points, and with it the larger ceiling no longer adds rejected
steps. Runs on 2026-12-20, scratch copies of the dc deck at tt, each group started together:

| Netlist, solver | dcin | CPU (s) | Plain mean | Balanced mean | idd (mA) |
|---|---|---|---|---|---|
| first landing, default | -0.5 | 373 | -0.50000 | -0.500400 | 0.7632 |
| first landing, KLU | -0.5 | 314 | -0.50000 | -0.500400 | 0.7632 |
| extracted int1, default | -0.5 | 626 | -0.50000 | -0.500386 | 0.7635 |
| extracted int1, new options | -0.5 | 135 | -0.50000 | -0.500246 | 0.7638 |
| extracted int1, default | 0.0 | 645 | 0.00000 | -0.000264 | 0.7736 |
| extracted int1, new options | 0.0 | 142 | 0.00000 | -0.000021 | 0.7752 |
| extracted int1, default | +0.5 | 623 | 0.50223 | 0.500685 | 0.7637 |
| extracted int1, new options | +0.5 | 133 | 0.50000 | 0.500228 | 0.7639 |

The code streams part after a few dozen cycles, because a decision that lies within microvolts of
a threshold goes either way. So the plain mean can move by one window step (0.22 % FS, as at
+0.5 here), the balanced means differ by up to 0.05 % FS and idd by up to 0.2 %, all with the
trajectory. Where the stream stays the same, over cycles 22 to 42 at dcin = 0, idd was 0.7749 mA
with reltol = 2e-4, 0.7753 mA with the defaults and 0.7748 mA with the new options.

KLU stops at the first time point when a VCVS sits in the netlist, so bench buffers in the
transient decks are transconductances into 1 Ohm.

## Side by side

`make cpu-compare` (tools/cpu_compare.sh) starts three dc runs at tt and dcin = -0.5 together on
one machine: the first landing's tree as it was, the same tree with the options above, and this
tree, whose int1 is extracted and whose dc deck also runs R7's offset servo. On 2026-12-21, with the
cells of this tree (after the crossed-corner mends):

| Run | CPU (s) | Plain mean | Balanced mean | idd (mA) |
|---|---|---|---|---|
| first landing, default | 304.8 | -0.5 | -0.50040 | 0.7632 |
| first landing, new options | 82.2 | -0.5 | -0.50033 | 0.7638 |
| this tree, extracted int1 | 143.4 | -0.5 | -0.50045 | 0.7490 |

The options alone take 0.270 of the CPU on the same netlist and move idd by 0.08 %. The whole
change takes 0.470: the extracted int1 costs more than its schematic, and the design's changes since
the first landing (the drawn int1, the comparator's inverters and latch, the wider DAC switch) move
idd to 0.749 mA. An earlier run of the same script, while the crossed-corner sweep used five more
cores, gave 0.296 and 0.513, so the ratio moves with the machine's load.
