# Two op-amps under one subcircuit name

signoff gathers the netlists of all listed cells into one file. A trial with two cells that each
carried a different `.subckt sub` gave "redefinition of .subckt sub, ignored" in the ngspice log,
and the second cell silently used the first cell's copy.

The two op-amps are therefore separate sub-schematics, opamp1 (inside int1) and opamp2 (inside
int2), and no two cells may hold a sub-schematic of the same name with different contents.
