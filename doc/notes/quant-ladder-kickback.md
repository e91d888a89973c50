# Kickback left the ladder taps low at the decision

## Failure

The first threshold run of the full quantizer at tt (seven comparators on the ladder, 1 kOhm source
for the signal) moved each threshold in proportion to its size, from -44 mV at comparator 0 to +48 mV
at comparator 6. The ladder taps sat 60 mV below 0.5 V when the comparators decided.

## Cause

With a clocked tail the input devices went from off in reset to fully on after the decision, so
every gate took about 150 fC per edge. Each tap feeds two gates and has a Thevenin resistance of
10 kOhm, so the charge returned at the reset edge had not settled 31 ns later. A common-mode shift of
60 mV stretched the outer thresholds by about 20 %.

## Fix

The tail gate is now tg = not(clkb or (na and nb)). The tails stay on through reset, so the input
channels keep their charge, and they turn off as soon as one side has decided, so the channels do not
fill further. In scratch transients the kick per gate and edge fell to 20 to 25 fC at tt, and the tap
common mode at the decision came within 2 mV of 0.5 V at tt and ss and within 11 mV at ff. The seven comparators now draw
92 uA at tt (build/quant/current.sp), most of it tail current in the reset phase.
