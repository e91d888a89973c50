# DAC switch to vrefn read high at ss

The first cut of dacsw used a 4 um nfet_01v8 for the switch to vrefn. A bare device sweep at ss,
-40 C and 1.62 V gave 190 ohm, but the cell with the kit's junction and stress template read 225 ohm
in the dacsw_ron deck at ss. That is 0.089 % of Ru1, too close to the 0.1 % limit.

M14 and M16 were widened to 5 um. The same deck now reads 179 ohm at ss, 179 ohm at tt and 211 ohm
at ff (85 C is the worst case for this device). The lvt switch to vrefp reads 191, 162 and 151 ohm.
