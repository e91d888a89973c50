# Comparator offset over 5 mV at 85 C

The comparator bench at fs_hot (`signoff sim sweeps/crossed.toml comparator --corner fs_hot`)
read an offset RMS of 5.63 mV over the 21 comparators of mismatch sample 1 in the sweep of
2026-12-20, and 5.51 mV after the inverter mend of the note "Comparator decision lost at fs, 1.98 V,
85 C" (sweep of 2026-12-21), against the 5 mV of the offset budget. ff_highrc_hot read 5.15 mV.
The pooled RMS of the three samples met the budget (4.94 mV at fs_hot), and every crossing at
-40 C stayed under 4.5 mV.

## Cause

Device mismatch in the latch, not the ladder. Single runs of sample 1 at fs_hot, each from a copy
of the netlists or of the bench (build/ scratch copies, not kept):

| Change | Offset RMS, sample 1 (mV) | Slowest 1 mV decision (ns) |
|---|---|---|
| none | 5.51 | 8.3 |
| 200 pF on every ladder tap, so that the taps take no kick | 5.38 | 9.0 |
| NMOS latch M17, M18 from 1 x 0.3 to 2 x 0.6 um | 5.39 | 8.7 |
| that, and PMOS latch M15, M16 from 10 x 0.35 to 14 x 0.5 um | 4.96 | 10.1 |
| that, with M15, M16 at 20 x 0.7 um | 4.80 | 15.6 |
| M15, M16 alone at 20 x 0.7 um | 4.76 | 12.8 |

The lvt PMOS of the latch (3.5 um2 each) sits between the X nodes and the outputs, and its
threshold mismatch reaches the input divided only by the small gain of the input pair before the
latch takes over. The hot crossings were the worst; a lower gain of the input pair at 85 C would
explain that, but it was not measured.

## Fix

M15 and M16 go to 20 x 0.7 um (four times the area, the same W/L), the last row above. The crossed
sweep of doc/crossed_corners.md repeats the comparator bench at every crossing with it.
