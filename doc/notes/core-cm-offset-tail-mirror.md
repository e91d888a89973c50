# Output common mode 89 mV high at ss

Right after the CMFB moved into the tail, stab1 at ss put both op-amp outputs at 0.589 V instead
of 0.5 V, and at 0.46 V at ff.

## Cause

The loop must supply whatever tail current balances the fold node, and the mirror errors between
the PMOS tail and loads and the NMOS sinks are a few uA. The controlled tail device was 10/0.5,
mirrored 4:1 from a diode at a much larger Vsd, so its real ratio was about 2.6. With a 10 uA
CMFB tail the loop gave only about 56 uS from output common mode to tail current, and a 5 uA
shortfall became 89 mV.

## Fix

MC6 and MTC are now 10/1 and 40/1, the CMFB tail is 20 uA and the tail is split 40 uA fixed and
40 uA controlled. stab1 now reports x1_cm_v = 0.487 (tt), 0.516 (ss) and 0.457 (ff). The ff
value is still 43 mV low. The open-loop gain stays above 74 dB at the full swing there (checked
with a scratch AC deck of each op-amp alone), so it was left for now.
