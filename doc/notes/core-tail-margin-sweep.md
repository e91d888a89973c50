# Tail margin sweep took four minutes a corner

The first stab1 deck found each tail's saturation edge with a DC sweep of a replica's Vsd. At tt
the run took 4 min 7 s and every one of its measures found nothing.

## Cause

The bench's integral servos have a DC gain of about 2e7. Newton could not follow them from one
sweep point to the next, so every point fell back on gmin stepping.

## Fix

The rig now keeps two replicas of one tail unit per tail, with the tail's gate copied onto them
by an ideal buffer. The first replica sits at the tail's own Vsd. The second is loaded with 90 %
of that current, so its drain settles at the saturation edge within the one operating point. At
ss the estimate gives 0.220 V for op-amp 1, against Vsd - vdsat = 0.234 V from the BSIM4
operating point in a scratch deck. stab1 now runs in about 5 s.
