* moodsm bench rig: supply, references, clock, reset and input around the modulator
* params set by the deck: u_dc, u_amp, u_freq (differential input in volts)

.param period={1/fclk}
.param clock_delay={period/4}
.param reset_release={clock_delay+1.75*period}
.param fullscale={vrefp-vrefn}

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0

* REFERENCES
vrefp_source vrefp_board 0 {vrefp}
rrefp vrefp_board vrefp 5
crefp vrefp 0 1n
vrefn_source vrefn_board 0 {vrefn}
rrefn vrefn_board vrefn 5
crefn vrefn 0 1n

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 0.5n 0.5n {period/2-0.5n} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vdd})
rreset reset_source rst_n 1k

* INPUT
* each pin moves by half the differential input around vincm
vinp inp_source 0 dc {vincm+u_dc/2} sin({vincm+u_dc/2} {u_amp/2} {u_freq} {reset_release})
vinn inn_source 0 dc {vincm-u_dc/2} sin({vincm-u_dc/2} {-u_amp/2} {u_freq} {reset_release})
rinp inp_source inp 25
rinn inn_source inn 25

* SELECT EDGES
* rise time of the logic's select bridges, 0.1 ns like their fall; a deck can set it again after
* this file to delay the selects' rising edges
.param sel_rise=0.1n

* MODULATOR
xdut vdd vss vrefp vrefn inp inn clk rst_n dout2 dout1 dout0 moodsm
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f
