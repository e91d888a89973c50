# Solver of the dac_edge deck

The dac_edge deck (benches/dac_edge.sp) reads the symmetric edge charge of each DAC unit as a few
aC against about 10 fC that a unit delivers in a period, so the figure is a difference of one part
in 10^4 of what the deck integrates. Each unit's differential current is integrated by a
current-controlled source on 1 nF, and the charge is read at the window boundaries, one period
apart.

## What was seen

The same deck at tt, run with the start-up file that signoff gives ngspice, with three solver
settings (2026-12-22, one ngspice thread each, CPU under a loaded machine):

| Setting | DAC1 unit (aC) | DAC2 unit (aC) | CPU (s) |
|---|---|---|---|
| KLU, default reltol, 0.5 ns ceiling | -69.5 | -44.6 | 13 |
| KLU, reltol 3e-5, 0.5 ns ceiling (the deck) | 3.0 | 1.7 to 2.2 | 30 |
| KLU, reltol 3e-5, 10 ps ceiling | 2.87 | 1.95 | 297 |

With the default reltol the steps after an edge grow before the unit resistor's current has
settled to its last part in 10^4, and the charge is wrong by 70 aC, far over the 5 aC that the
nominal row allows. With reltol 3e-5 the deck stays within 0.3 aC of the 10 ps reference for a
tenth of its CPU.

The charges are read by `meas ... find at`, whose values carry about seven significant digits. The
integrators hold up to about 1 V (1 pC), so each reading resolves about 0.1 aC, and the figures come
in steps of 0.1 aC or finer.

A run of the deck by hand without that start-up file (`set ngbehavior=hsa` among others) read
1.5 aC where the same deck under signoff read 3.0 aC, with the same delays. Runs by hand must use
the same start-up file as signoff.

## Fix

The deck sets `.option klu reltol=3e-5` and a 0.5 ns ceiling, and its figures resolve about 0.1 aC.
