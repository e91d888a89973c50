# int2 output kicked 0.17 V in common mode at the comparator reset

The first whole-modulator sine run at tt (`signoff sim signoff/moodsm.toml sine --corner tt`) gave
int2_peak_v = 0.387 V a side around vcm, against a swing budget of 0.25 V. The differential half of
the same waveform peaks at only 0.218 V (int2_peak_dm_v).

## Cause

Both outputs of int2 fall together by 0.1 to 0.2 V for about 2 ns right after the falling clock
edge, when the seven comparators reset and the DACs switch. The charge comes through the input
devices of the comparators into op-amp 2's outputs, whose common-mode loop crosses over near
14 MHz and can't hold them for that long. At the rising edge, where the comparators decide, the
output common mode is back within 20 mV of 0.5 V, so the conversion is not affected.

## Status

Not fixed in this first cut. sine now prints both figures, so the common-mode part stays visible.
Candidates are a small series resistor or a reset-phase isolation at the comparator inputs, or a
faster output stage in op-amp 2, to be weighed when the corners are closed.
