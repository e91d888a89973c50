# Comparator offset set by the latch

## Failure

The first StrongARM cuts had an input-referred offset of 8 to 16 mV sigma at tt (10 to 12 samples),
against a budget of 5 mV, although the four input devices alone gave about 3.6 mV. Runs with mismatch
on one device group at a time showed that the latch PMOS pair carried most of it.

## Cause

Every X node carries the current of one signal device and one reference device, so the relative
current step for a given input is half that of a plain pair. With the input gates near 0.5 V the X
nodes can only integrate to about 0.6 V before the input devices leave saturation, which leaves a gain
of 2 to 3 from the input to the X nodes when the latch PMOS turns on. The pfet_01v8_lvt matching
constant (10.9 mV um) is three times that of the NMOS, so a small latch PMOS adds more offset than the
input pairs.

## Fix

- The latch PMOS sits in a well tied to vdd. The body effect keeps it off until the X node nears
  0.6 V, so the X nodes integrate for longer first.
- The latch PMOS is 10/0.35 um (short L keeps regeneration fast, W sets the matching).
- The tails stay on through reset, which moves the input pairs into moderate inversion and raises
  their gm/Id.

With 24/1 um input devices two sets of 30 samples gave 4.1 and 5.4 mV, so the margin was too thin to
trust, and the input devices went to 32/1.25 um. The offset bench (build/quant/offset.sp) now gives
3.98 mV sigma over 60 samples at tt, 4.12 mV at ss and 4.76 mV at ff (30 samples each). Decisions got
slower for it: 7.6 ns at ss for a 1 mV overdrive, against 6.1 ns before.
