moodsm sine bench: -3 dBFS at fclk/128
.include $ROOT/netlist/moodsm.spice
.include $ROOT/benches/rig.spice
.param u_dc=0 u_amp={0.707946*fullscale} u_freq={fclk/128}
.csparam stop={(0.25+2+288+0.25)/fclk}

* SOLVER
* as in the dc bench (doc/notes/sim-transient-cost.md)
.option klu chgtol=1e-12

.control
set num_threads=1
save v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
tran 2n $&stop 0 4n
set wr_singlescale
set wr_vecnames
wrdata sine.data v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
.endc
.end
