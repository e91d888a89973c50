# ngspice and signoff pitfalls in the crossed-corner decks

The block decks for the crossed corners (comparator, dacsw, ladder, clkgen) loop in .control over
many analyses. Their first versions printed wrong figures or none at all.

- `v(xflash$&s.t$&j)` was read as the variable `s.t`, so every tap read failed. ngspice ends a
  variable name only at a character that cannot be part of one, and a dot can. The decks now bring
  every probed net out to a top-level node whose name ends in the indices (`t$&s$&j`).
- Names printed as figures can't be built the same way (`tap$&tap_err_mv` is one variable name). The
  ladder deck copies each value into a vector of its own and prints them with `print`.
- `vector(7)` is 0 to 6, not seven zeros. The ladder deck's worst tap errors started at 5 and 6 mV
  on taps 5 and 6 and printed those. Worst-case vectors now start from `0*vector(n)`.
- A vector made by `let` after an analysis lives in that analysis's plot, and `destroy all` removes
  it. Every vector that a loop keeps is made before the first analysis, in the constants plot.
- The first dacsw deck ended its transient exactly on a corner of the sel pulse, and ngspice stopped
  with "timestep too small" at the last point. It now stops one clock period in.
- The comparator deck's first timing window opened at the falling clock edge, while clk was still
  above half swing, and took that as the rising edge (37 ns decisions). The windows now open a
  quarter period after each falling edge.
- The first comparator deck timed every comparator at +1 and -1 mV about its bisected threshold
  and quit when one did not decide. At fs_hot (sample 1) one comparator did not follow its -1 mV
  step, and the whole run was void, offsets included. The deck now counts missed decisions as a figure of their own and
  keeps the offsets (see the note on the comparator's output swing at 1.98 V).
- A run folder rerun by hand with `ngspice -b run.sp` is not the same run. signoff's start-up file
  (spice/.spiceinit of the output folder) selects the HSPICE compatibility mode, and without it the
  same seed draws a different mismatch. Copy that file next to run.sp before probing a sample.
- `signoff sim` runs the samples of a row on every core unless it is given `-j`. Each run of the
  sweep passes `-j 1`.
