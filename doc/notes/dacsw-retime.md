# Retiming the DAC units at their switches

Each dacsw now takes sel into a master latch on ckd and a slave latch whose complementary outputs
drive both switch sides through the same gates: NAND(ckm, q) to the PMOS switch and NOR(ckmb, q) to
the NMOS switch, with the mirror image on the other side. ckm, from clkgen, is low while ckd changes,
so every switch is open for a short break window and then all units make together. The select from
the logic only has to settle before ckd falls.

The cell took several tries. The scratch runs of the dac_edge deck that showed each fault at tt and
ss were not kept, so this note gives the causes and fixes without their figures.

## Kickback through the master latch

With minimum buffers between the master and the slave, the slave's transmission gates and its
clocked keepers pulled the master's node while the slave opened. The master then took a little of
the slave's previous state, and a unit's rising and falling edges differed by the strength of that
pull. Buffers ob1 and ob2 (1.5/3 um) now isolate the master from the slave's load.

## Break window too short at ss

At ss the switches made while the slave's outputs were still moving, so the NAND and NOR outputs
carried the latch's own rise and fall skew into the switch edges. The make enable is now
ckm = NAND(ckb, ckd), buffered by two inverters. It falls with ckb, before ckd (five inverters from
ckb) moves the latches, and rises only after ckd has fallen, so the window covers the slave's
change. The dac_edge deck prints the delay from ckd to the units' current (at most 1 ns). At ss it
read 0.79 ns.

## Larger timing devices

Wider and longer devices in the NAND and NOR gates were tried for matching. They slowed the edges
that set the switch timing and raised the symmetric charge at ss more than the matching gained.
The make devices (NAND pull-down 8/0.15 um, NOR pull-up 6/0.15 um) are sized so that the make edge is
set by ckm through one strong device rather than by the latch.

## Measuring the charge

`.meas integ` of the unit currents over a window read the charge with an error that depended on the
time points near the edges. The dac_edge deck now integrates each unit's differential current in a
current-controlled source on 1 nF (doc/notes/dac-edge-charge-deck.md).

## Loop delay

Before the retiming the DAC current followed clk's falling edge by the logic's clock-to-output and
the switch delay, 1.38 ns at tt in the model's block runs. It now follows ckd's fall by the latch
and the switch gates only (0.97 ns from clk at tt, 1.38 ns at ss, 0.77 ns at ff, dac_edge deck in
`signoff run signoff/dacsw.toml`), and the logic's outputs only have to settle before the next ckd.
Rz and Ru2 in int2 were re-centred for T/2 + 1 ns of loop delay, which maps the loop onto the
discrete-time prototype with c = 0.7457 and g2 = 1.2164 (Rz 46.99 to 49.47 um long, Ru2 752.66 to
762.70 um; a scratch calculation, not kept).

## Hold against the logic

The logic registers its pointer on the same ckd fall at which the units take sel, so sel1 moves
shortly after that edge. A scratch deck of clkgen and fourteen units, with sel from an XSPICE
register on ckd's fall with no clock-to-output beyond its bridges (sel moving about 0.15 ns after
ckd falls through 0.4 vdd), showed the unit's latch taking the old select at each of 17 edges at
tt, ss and ff (2026-12-22, not kept). The flow's constraints give the units 0.15 ns of hold.
