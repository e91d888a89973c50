# SFDR gain over thermometer order stays under 20 dB

The stretch row sfdr_over_thermometer asks for the rotated DAC1 to give an SFDR at least 20 dB
above the same DAC1 errors in fixed thermometer order. `.ci/run` on a clean clone of f814e3b
(2026-12-21) gave 4.20 to 17.30 dB over the ten mismatch samples at tt, while sfdr itself was met
with 92.34 dBc or more.

## Cause

The drawn DAC1 units match to about 0.03 % (sample 6: 252,010 to 252,150 ohm), so thermometer
order alone reaches 82.1 to 94.3 dBc (262144-point records). The rotated DAC1 is not what limits
the spectrum either. Sample 6's parameter file from that run (tt_sample_6/model_dwa_long.params)
was run again through moodsm.model.run in both orders:

| Change to sample 6 | SFDR, DWA (dBc) | SFDR, thermometer (dBc) |
|---|---|---|
| none | 94.7 | 90.5 |
| DAC2 units set to their mean | 94.5 | 90.5 |
| DAC2 units at their mean, thresholds at (j - 3)/14 | 103.1 | 89.8 |

The largest spur of the rotated DAC comes from the quantizer's threshold errors (the ladder taps
and the comparators' mismatch offsets, a few mV). Even with ideal thresholds the gain is 13.3 dB,
because the thermometer order is already near 90 dBc and the rotated spectrum sits on the noise
floor of the record (design review R8).

An earlier run, whose block decks used ngspice without signoff's compatibility mode, gave 0.29 to
15.88 dB. At its sample 4 the threshold errors set the largest spur of both orders.

## Status

Not mended, and no attempt was made. The gain measures how much the rotation removes of DAC1's own
errors, and the drawn array leaves little to remove. With this array a 20 dB gain would need a
DWA SFDR near 110 dBc, under the floor of the record. The row is a stretch row and gates nothing.
It is printed as unmet and listed on signoff/pending (stretch-sfdr-over-thermometer).

## With each unit's edge charge

Since the DAC block run measures each DAC1 unit's edge charge with its own mismatch
(doc/notes/hunt-dac-edge-charge.md), the model's mismatch samples carry charges of -85 to +116 aC
a unit. Their mean over the seven units makes an even harmonic in both orders, which rotation does
not shape, so in the worst samples it sets the largest spur of both: the gain over thermometer
order read -4.93 to 14.29 dB, the rotated SFDR 82.93 to 101.38 dBc and thermometer order 81.46 to
92.87 dBc over the ten samples (.ci/run on d57f248, 2026-12-21).
