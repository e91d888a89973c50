# DAC switching delay at ss

The gate drivers of dacsw are skewed so that each pfet switch turns off before its nfet partner
turns on, and the other way round. The slow edge is the nfet gate rising through a weak pull-up.
With that pull-up at W/L = 0.42/1, the logic testbench at ss measured 1.75 ns from the falling
logic clock edge to the latest DAC output crossing, against a budget of 2 ns.

The pull-ups (M7, M11) were shortened to L = 0.7 um. The worst delay at ss is now 1.44 ns. The
crossover charge through both switches of one side is 0.76 fC at ff (16.5 uA peak) and
negligible at tt and ss, from the dacsw_edge deck, so the switches still break before they make.
