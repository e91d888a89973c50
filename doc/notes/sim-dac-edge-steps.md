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

The transistor decks that measure harmonics (the harmonics bench and make spectrum) keep KLU, the
1 pC tolerance and the 4 ns ceiling, and add two settings:

- Gear integration, which damps the segments' modes instead of ringing on them.
- A PWL source on a node of its own whose corners hold time points at fixed offsets after every
  falling clock edge: from 1.0 ns (0.2 ns after sel moves), each step 1.15 times the last, 41 points
  in a period (moodsm/timing.py). Rising and falling edges then see the same steps.

The source is connected to nothing but its own 1 kOhm load. The dc and sine benches keep the older
settings: at dc the error is an offset of about 0.03 % FS, under the figures' resolution.
