# Second harmonic from the DAC1 unit's edges

A 4096-cycle transistor sine (-3 dBFS on bin 7, int1 extracted) read HD2 -72 dBc at tt and -69 dBc
at ss, and the model had no such harmonic. Short runs of 64 settling and 1024 recorded cycles at
27.34 kHz, read by a least-squares fit after a 150 kHz low-pass, found the cause in the DAC switch
cell.

## Cause

Each dacsw drives its op output through three inverter stages from sel (sel_n, sel_buf and the gate
drivers) and its on output through two (sel_n and the gate drivers). A 0 to 1 edge and a 1 to 0
edge of op - on were therefore not mirror images: the rise and fall skew of the first inverter
counted twice on one edge and not at all on the other. Every edge of a unit left charge of one sign
on the virtual ground, whichever way it went. With rotation, the number of DAC1 units that toggle in
a cycle is min(k[n-1] + k[n], 14 - k[n-1] - k[n]), an even function of the signal, so the charge
comes out as HD2 (and HD4) and as noise that no loop filter shapes.

A deck of one dacsw driving two DAC1 units into ideal 0.5 V virtual grounds, toggled every period
and compared with static units (5 ps step, default tolerances), read per edge:

| Corner | Edge charge (C) | Equivalent time of the unit current |
|---|---|---|
| tt | 7.0e-17 | 8.8 ps |
| ss | 1.29e-16 | 17.9 ps |
| ff | 6.0e-17 | 6.7 ps |

The model with 7.0e-17 C on every DAC1 edge gave HD2 -78.5 dBc and SNDR 78 dB at tt over 65536
points, against 90 dB without it. The modulator with the switch cells replaced by ideal, mirror-image
switches with break-before-make (diagnostic only) read HD2 -106.9 dBc at tt, -102.2 dBc at ss and
-106.5 dBc at ff, so nothing else in the loop makes a second harmonic near the limit. With ideal
switches that overlap instead, HD3 rose to -83 dBc at tt from the crowbar current through the
references; the cell's break-before-make keeps this out.

## Fix

The inverter that makes sel_buf (M3, M4 in cells/dacsw.sch) is made about twice as slow as the one
that makes sel_n, with the same PMOS to NMOS ratio (0.55 and 0.9 um in place of 1 and 2 um). The
skew of sel_buf then cancels twice that of sel_n on both edges, and it does so at every process
skew, because both inverters move together. The same deck read 2e-18, 6e-18 and 2e-18 C per edge at
tt, ss and ff, and the select-to-output delay rose by about 40 ps (1.45 ns at ss).

The sel edges come from an XSPICE bridge with equal 0.1 ns rise and fall times. A real logic output
whose rise and fall delays differ by a few ps would put back a charge of the same kind, which the
cell cannot tell from its own skew. This is listed on signoff/pending (dac-sel-edge-skew).
