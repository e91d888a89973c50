# vlnggen built a library named ".so"

`ngspice vlnggen dwa.sv` names its output after an argument that ends in `.v`. With only a `.sv`
file it found no name and wrote a hidden `.so` in the working folder. The Makefile links
rtl/dwa.sv as build/vl/dwa.v, so the library is build/vl/dwa.so. Verilator reads the linked file
as SystemVerilog either way.
