# Common-mode loop phase margin at 45 degrees

The first op-amp draft fed the CMFB pair into a diode that mirrored 3:1 into half of each fold
sink, with every sink at L = 4 um. The stab1 run at tt (`signoff sim build/dev/core.toml stab1
--corner tt --samples 0`) gave cm_pm_deg = 45.1 at a CM crossover of 7.0 MHz.

## Cause

The mirror node carried about 2.3 pF of sink gate area against the 1/gm of a 10 uA diode, so it
put a pole near 14 MHz, two times above the CM crossover.

## Fix

The CMFB current came out of the fold sinks altogether and steers part of the input tail
instead (see core-fold-sink-flicker.md). The same run now gives cm_pm_deg between 64.7 and 74.0
across tt, ss and ff for both op-amps.
