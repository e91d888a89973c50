# Comparator decision lost at fs, 1.98 V, 85 C

The comparator bench at fs_hot (`signoff sim sweeps/crossed.toml comparator --corner fs_hot
-j 1`, 2026-12-20) printed missed_decisions = 2 for mismatch sample 1: comparator 6 of set 1 did
not set q low for a -20 mV input, at either of the two low steps. Its latch resolved the right
way, but the decision never reached q.

## Cause

The latch PMOS (M15, M16) have their sources on the X nodes, so the winning output (oa or ob)
rises only as far as the X node. The input pair holds the X nodes at about vincm plus one lvt
Vsg, 1.1 V, which is just over half of a 1.98 V supply. The inverters M23/M24 and M25/M26
(NMOS 0.42/0.15, PMOS 0.84/0.15) trip at 1.09 V at fs_hot (a dc sweep of the inverter alone), so
na and nb settled near mid-rail, and the tail-gate logic turned the tails off as soon as na or nb
started to fall, which froze the outputs there.

A rerun of that sample's deck with the comparator's inner nodes written out showed oa at 1.12 V
and na falling only to 0.99 V, 17 ns after the clock edge. The SR latch (M27 to M34) needs its
set input under about 0.98 V at this supply. At 1.62 V the X-node level is two thirds of the
supply and the inverters switch fully.

## Fix

The inverters are skewed: NMOS M23 and M25 go from W = 0.42 to 1.0 um and PMOS M24 and M26 from
0.84 to 0.42 um. The dc sweep of the inverter alone puts the trip point at 0.90 V at fs_hot
(0.10 V out for 1.0 V in) and at 0.60 V at sf_cold, the lowest of the crossings that the sweep
tried (fs_hot, sf_cold, fs_cold, ss_lowrc_cold, ff_lowvdd). The early tail cut-off that the note "Ladder taps 41 mV
low at the decision" relies on is kept.

`signoff sim sweeps/crossed.toml comparator --corner fs_hot -j 3` then printed missed_decisions
= 0 in all three samples, and a decision time for 1 mV of at most 8.3 ns; at sf_cold the offsets
and decision times did not move (3.41 to 4.16 mV RMS, 8.1 ns). The crossed sweep of
doc/crossed_corners.md repeats the bench at every crossing with the mended cell.

The kick bench (benches/kick.py) showed the same class of fault in the modulator before the fix:
with int2 still clipped after reset at fs_hot (x2n at 0.03 V), decisions came out up to two codes
low. There the two input pairs of each comparator leave their range, because int2's common mode
lies 0.4 V off the references'; the bench counts those cycles apart (wrong_outside).
