# Rotation failed the Verilator lint

The first rotation in rtl/dwa.sv shifted a doubled 14-bit copy of the thermometer code and kept its
upper half. `verilator --lint-only -Wall` reports the unused lower bits as UNUSEDSIGNAL and stops.
The rotation is now the OR of a left and a right shift of the 7-bit code, with no spare bits, and
the lint is clean.

Note that `ngspice vlnggen -Wall dwa.v` built a library from the failing source anyway. ngspice
takes -Wall as its own option and rejects it, so Verilator never sees it. Written as
`ngspice vlnggen -- -Wall dwa.v`, the flag reaches Verilator and the same warning stops the build.
