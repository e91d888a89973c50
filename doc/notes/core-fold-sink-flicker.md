# Input noise of 46 to 51 uVrms from the fold sinks

With the first op-amp draft the noise run (`signoff sim build/dev/core.toml noise --corner CORNER
--samples 0`) gave vn_uvrms = 49.0 at tt, 46.1 at ss and 50.6 at ff, against the 30 uVrms row
and the 25 uVrms budget.

## Cause

The ngspice noise summary at ff showed the NMOS fold sinks on top, mostly flicker: 26.7 uVrms from
each short CMFB sink and 16.4 uVrms from each fixed sink. A sink's noise current reaches the
output one to one, and its gm was as large as the input pair's.

## Fix

- The CMFB now sets part of the tail current (MTC), so its noise is common mode only.
- Each fold sink is 72/4 with 0.2 V of res_high_po degeneration, which divides its flicker
  current by about (1 + gm R)^2.
- The op-amp 1 input pair grew to 120/1.5 (180 um2 each) and the loads dropped to 15 uA.

The same runs now give 21.5 (tt), 19.9 (ss) and 22.4 (ff) uVrms. At ff about 18 uVrms of that is
Rin and DAC1, and the input pair is the largest op-amp term.
