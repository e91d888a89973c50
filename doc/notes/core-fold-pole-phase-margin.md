# Differential phase margin of 44 to 54 degrees after the noise changes

After the noise fixes (larger input pair, 8/2 cascodes, degenerated sinks), stab1 gave pm_deg =
48.2 (tt), 51.2 (ss) and 43.9 (ff) with a 2 kOhm nulling resistor.

## Cause

The larger devices added gate and junction capacitance at the fold nodes and at the inputs. The
non-dominant poles moved toward the 30 to 40 MHz crossover.

## Fix

Shrinking the cascodes to 6/1 alone left pm_deg at 51.8 (tt), 54.4 (ss) and 48.3 (ff). Raising
the op-amp 1 nulling resistor from 2 kOhm to 4 kOhm, which moves its left-half-plane zero down
near the output pole, brought it above 68 degrees. For op-amp 2, Cc was cut to 0.7 pF to reach its
GBW and Rz raised to 6 kOhm. stab1 now gives pm_deg between 69.2 and 76.7, and stab2 between 73.1
and 75.5, across tt, ss and ff.
