# Ladder taps 41 mV low at the decision at fs, 1.98 V, 85 C

The ladder bench (`signoff sim sweeps/crossed.toml ladder --corner NAME -j 1`) reads every tap
at the rising edge of ckc, with the seven comparators clocked on the taps. In the sweep of
2026-12-20 all seven taps sat 37 to 41 mV below their ideal values at fs_hot (tap_err_mv = -41.5),
17 to 19 mV at ff_highrc_hot and about 9 mV at ss_lowrc_hot and ff_lowvdd. With the comparator's
inverters and latch mended (notes "Comparator decision lost at fs, 1.98 V, 85 C" and "Comparator
offset over 5 mV at 85 C"), the sweep of doc/crossed_corners.md reads -19.6 mV at fs_hot, -8.6 mV
at ff_highrc_hot, and +6.5 and +6.0 mV at sf_cold and ss_lowrc_cold. The static error is under
0.04 mV everywhere, and the difference between the two taps of any comparator stays within 0.7 mV.

## Cause

The error is common to all taps. Each comparator's input devices take charge from their gates
when the X nodes rise in the decision and give it back when the reset pulls the X nodes to vss.
The taps can only recover through the ladder, and in common mode they see about 6.3 kOhm (the
eleven units above and below the taps in parallel) against the seven 0.8 pF MIM capacitors, a
time constant of about 35 ns. That is longer than the half period, so the taps never settle
between the reset and the next decision, and they start every decision at the bottom of a
sawtooth.

The comparators group each signal device with a reference device on its own tail, so a
common-mode error of the references should move a threshold by only about 0.13 of itself (the note
"Outer thresholds moved with the common mode"). The comparator bench sits on the same ladders with
the same kick, and without mismatch at fs_hot it gives offsets of at most 0.27 mV
(`signoff sim sweeps/crossed.toml comparator --corner fs_hot --samples 0 -j 1`). So far the kick
has not shown up in a threshold, but the taps still miss their 5 mV criterion, and the int2 side
does not see the same kick in the modulator.

## Fix

Not mended; listed in signoff/pending (crossed-ladder-tap-kick). A lower ladder resistance shortens
the common-mode time constant but does not close the gap alone. A copy of the ladder netlist with
5.73 um units (a quarter of the resistance, and four times the 31 uA that the references supply),
run through the same bench with the library pointed at the copy, gave -13.4 mV at fs_hot, -8.1 mV
at ff_highrc_hot and under 2 mV at ff_lowvdd and ss_hot. The kick must also be made smaller at the
comparator, for example by resetting the X nodes to a level nearer their decision swing or by
isolating the reference gates during reset.
