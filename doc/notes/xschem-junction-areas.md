# Junction areas dropped by the LVS netlist mode of xschem

Netlisting a test cell with `--tcl 'set lvs_netlist 1'` gave real `.subckt` lines, but every MOS
line came out without ad, as, pd and ps. In that mode xschem uses the kit symbols' lvs_format,
which has no junction terms, so ngspice would simulate the drains and sources with zero area.

The Makefile netlists with `set top_is_subckt 1` instead. It also writes real `.subckt` lines and
keeps the kit template's ad/as/pd/ps/nrd/nrs expressions on every MOS.
