# Switch to vrefn over 0.1 % of Ru1 at ff, 1.62 V, 85 C

The dacsw bench at the crossing ff_lowvdd (`signoff sim sweeps/crossed.toml dacsw --corner
ff_lowvdd -j 1`) read ron_n_ohm = 235.7 against a unit resistor of ru1_kohm = 223.7, so
ron_ru1_pct = 0.105. The 252 ohm figure (0.1 % of the nominal Ru1) still holds there.

## Cause

The nfet_01v8 switch to vrefn (M14, M16, 5/0.15 um) has its gate at vdd, so its resistance rises
as vdd falls and as the temperature rises. The locked ff corner runs it at 1.98 V, where it reads
211 ohm. At 1.62 V and 85 C it reads 236 ohm. The unit resistor falls at the same time, because
the ff corner takes res_high_po at its low corner (223.7 kOhm at 85 C). The DC-error budget rests
on the ratio of the two, and only this crossing puts a weak switch next to a short unit.

The switch reads 240.5 ohm at ss_hot (ss, 1.62 V, 85 C), but there Ru1 is 294 kOhm and the ratio
is 0.082 %.

## Fix

Both switches to vrefn (M14, M16 in cells/dacsw.sch) go from W = 5 to 7 um. A first try at 6 um,
run from a copy of the cell netlist through the same bench, read 184 ohm (0.082 %) at ff_lowvdd;
7 um leaves more room. With 7 um, `signoff sim sweeps/crossed.toml dacsw` on 2026-12-20 read a
ratio of 0.069 % at ff_lowvdd (153.5 ohm), and the slowest select-to-output delay rose from 1.18
to 1.37 ns (ss_lowrc_cold), which keeps the DAC switching within T/2 + 2 ns. The wider switch
adds drain capacitance, so the crossover charge of the note "DAC switching delay at ss" is read
again by the dc bench in CI.
