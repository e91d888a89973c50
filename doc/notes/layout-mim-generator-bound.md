# MIM units clamped to 30 um by the kit generator

The first placement of a C1 unit with `w 30.67 l 30.67` printed "Capacitor width must be <= 30.0"
and drew a 30 x 30 um unit. The kit's cap_mim_m3_1 generator has a default bound of 30 um a side
(wmax and lmax) and clamps larger values without failing, so C1 would have come out 4.3 % small
and k1 4.5 % high.

## Cause

The bound belongs to the generator's defaults only. Neither the kit's KLayout deck nor Magic's rules
have a maximum MIM size, and the ngspice model has no size limit either.

## Fix

layout/int1.tcl passes `wmax` and `lmax` equal to the unit side, so the generator draws 30.67 um.
The extracted units read w=30.67 and l=30.67, and LVS matches them against the schematic's four
units a side.
