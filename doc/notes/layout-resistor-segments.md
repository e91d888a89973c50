# End resistance of split res_high_po resistors

The first opamp1 layout drew the long bias and sense resistors as straight segments of about
21 um in series (RB6 in eight, RB2 in four, RB4 in eight, RSP and RSN in six). LVS passed, since
netgen adds the lengths of series resistors. With the extracted op-amp in int1's place, stab1 at
tt (`signoff sim` with a configuration that swaps in the extracted netlist) put the output common
mode at 0.506 V against 0.487 V for the schematic in the same run setup. The kit's res_high_po
model adds its end resistance (rcon, about 255 Ohm for the 1.41 um width) once for every device,
so RB6 in eight pieces came out about 4.5 % high and RB2 about 4 % high, and the sink bias moved.

Each resistor is now one device. The long ones are the generator's snakes. Magic does not extract
a snake's length as the sum of its sections, so the section lengths were chosen by extracting
them: 22.21 um (RB6, 8 sections), 21.81 um (RB2, 4), 19.55 um (RB4, 8) and 20.895 um (RSP and
RSN, 6) give 172.37, 85.65, 156.13 and 126.225 um in `signoff extract`, within 0.1 % of the
schematic. The same stab1 run then puts the output common mode at 0.487 V.
