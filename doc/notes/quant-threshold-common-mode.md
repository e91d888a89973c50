# Outer thresholds moved with the common mode

## Failure

With the signal pair (inp, inn) and the reference pair (refp, refn) on one shared tail, a 10 mV
difference between the common mode of the references and that of the signal moved the 214 mV
threshold by 12 to 15 mV. The ladder taps and the integrator outputs never share their common mode
exactly (CMFB error and kickback), so the outer thresholds would wander.

## Cause

At the threshold of comparator j each pair carries the full threshold voltage as its own
differential input. A common-mode shift changes the current of one pair against the other, and the
threshold scales with the ratio of their transconductances.

## Fix

The devices are grouped as (inp, refp) and (refn, inn), each group with its own tail. At any threshold
both groups are balanced, so a common-mode difference enters only through the small gm difference
between the groups. With the weak tails that stay on through reset, a scratch run of one comparator on
ideal sources moved the 214 mV threshold by at most 1.3 mV for a 10 mV common-mode difference
(tt, ss and ff).
