# ngspice pitfalls in the quantizer decks

- Transient runs stopped with "timestep too small" at a clock edge after a few periods. Every
  quantizer deck has a maximum step of 0.1 ns (the fourth .tran argument), which avoids it.
- Results of .meas lines are not vectors inside .control, so expressions that used them failed
  and the run gave no figure. The decks measure with meas commands inside .control instead.
- .save limits the vectors that meas can see. Decks that take half of vdd as a threshold save v(vdd).
