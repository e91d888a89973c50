# Transient steps at the DAC edges

The whole-modulator transients ran with KLU, a 1 pC charge tolerance and a 4 ns step ceiling
(doc/notes/sim-transient-cost.md). Those settings keep DC means and the supply current, but they do
not integrate the charge that a DAC1 edge delivers to the virtual ground, and at the level of a
-85 dBc harmonic that charge is the figure.

## What was seen

The charge that each edge of a DAC1 unit adds (doc/notes/hunt-dac-edge-charge.md) was read three
ways on the cell that the modulator had then, at tt. The reference is the small DAC deck with
default tolerances and a 5 ps ceiling: 7.0e-17 C.

| Run | Settings | Edge charge (C) |
|---|---|---|
| small deck, one unit as 14 resistor segments | 1 pC, 4 ns, trapezoidal | 5.6e-16 |
| small deck, the same unit as one ideal resistor | 1 pC, 4 ns, trapezoidal | 7.3e-17 |
| both integrators held by servos, two DAC1 units toggled | 20 ps ceiling | 6.5e-17 |
| the same | 1 pC, 4 ns, trapezoidal | 1.63e-16 |
| the same | 1 pC, 4 ns, trapezoidal, time points held after each edge | 4.9e-17 |
| the same | 1 pC, 4 ns, Gear, time points held after each edge | 6.5e-17 |

In the whole modulator at tt, 1024 recorded cycles, HD2 read -72.5 dBc with the sign-off settings
and -72.7 dBc with a 1 ns ceiling, but -79.1 dBc with the default charge tolerance, which cost 3.5
times the CPU. The model with the reference edge charge gives -78.9 dBc on the same record.

## Cause

The DAC1 unit resistor is drawn as 14 series segments, and the kit's res_high_po puts a parasitic
capacitance at both ends of each. After an edge the segments settle with time constants from tens
of ps to a few ns. Trapezoidal steps much longer than those rings on them, and the charge that
reaches the virtual ground depends on where the steps fall. The steps after a rising and a falling
edge differ (the switches move differently), so the error does not cancel and looks like an edge
charge of its own. A charge tolerance of 1 pC lets the steps grow past the segments' time constants
within a fraction of a nanosecond.

## Fix

The transistor decks that measure harmonics (benches/harmonics.py, run by the harmonics bench and
by make spectrum) keep KLU and the 4 ns ceiling but go back to ngspice's default charge tolerance.
On the old cell at tt this read HD2 -79.1 dBc, where the model with the small deck's edge charge
reads -78.4 dBc on the same record: the solver no longer adds a harmonic of its own. The dc, sine
and other benches keep the 1 pC tolerance: at dc the error is an offset of about 0.03 % FS, under
the figures' resolution.

## Attempts that were not kept

- A 1 ns ceiling with the 1 pC tolerance: HD2 -72.7 dBc at tt (2,813 s of CPU), no better.
- A charge tolerance of 1e-13 C: HD2 -81.4 dBc at tt on the old cell, 2 dB past the converged
  figure, for 3,979 s of CPU. trtol, reltol, xmu and a 3e-14 C tolerance were each wrong by a few
  dB at one corner or another in the small deck.
- Gear integration with time points held at fixed offsets after every falling clock edge (a PWL
  source on a node of its own). In the loop deck above it read 6.5e-17 C, the reference, but in the
  whole modulator it cost as much CPU as the default tolerance, so it was taken out again.

## Cost

The default tolerance takes about 2.7 times the time points of the 1 pC one. A 1088-cycle run took
6,647 s of CPU at tt on the old cell on a loaded machine, and 3,700 s on the new cell with a 1e-13 C
tolerance; the harmonics bench's 640-cycle halves took 3,400 to 3,900 s each (doc/harmonics.md).
That is why CI holds the model to recorded runs of the bench instead of rerunning it
(signoff/pending, harmonics-in-ci).

## Reading a charge from a deck

`meas ... integ` reads unevenly spaced time points as if they were even (Simpson's rule on the
points), so it is only right where the steps are short and even. The DAC deck of the block runs
keeps a 20 ps ceiling for this reason (1 % of a 5 ps one). A deck with long steps has to integrate
the current in the circuit instead, with a current-controlled source into a capacitor.
