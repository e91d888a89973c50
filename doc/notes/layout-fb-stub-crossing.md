# fbp and fbn shorted in the C1 array

The first C1 array failed LVS with "the ports fbp and fbn are shorted", and every MIM bottom plate
came out on one net.

## Cause

The bottom-plate stubs of both rows were drawn on metal3 at the unit centre. In columns 1 and 2 the
upper unit reaches the lower fb bus and the lower unit the upper one, so the two stubs overlapped in
the channel between the rows.

## Fix

Upper-row stubs now sit 4 um left of the unit centre and lower-row stubs 4 um right of it. The lower
row is turned by 180 degrees, so this keeps the array's half-turn symmetry between CP and CN. LVS
and DRC pass on the resistor and capacitor arrays, checked with the op-amp left out.
