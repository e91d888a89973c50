moodsm dac_edge bench: symmetric edge charge of every DAC unit, clocked from clkgen
.param period={1/fclk}
.param edge={period/4}
.param settle=5n
.csparam half_vdd={vdd/2}
.csparam middle={(vrefp+vrefn)/2}
.csparam stop={edge+10*period}
.csparam window2={edge+2*period}
.csparam window3={edge+3*period}
.csparam window4={edge+4*period}
.csparam window5={edge+5*period}
.csparam window6={edge+6*period}
.csparam window7={edge+7*period}
.csparam window8={edge+8*period}
.csparam window9={edge+9*period}
.csparam window10={edge+10*period}

* SUPPLY AND REFERENCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
vrefp_source vrefp_board 0 {vrefp}
rrefp vrefp_board vrefp 5
crefp vrefp 0 1n
vrefn_source vrefn_board 0 {vrefn}
rrefn vrefn_board vrefn 5
crefn vrefn 0 1n

* CLOCK
* The modulator's clock generator and wire loads; every unit is on ckd and ckm, as in the modulator.
vclock clock_source 0 pulse(0 {vdd} {edge} 0.5n 0.5n {period/2-0.5n} {period})
rclock clock_source clk 50
xclock clk ckc ckd ckm vdd vss clkgen
cw_ckc ckc vss 30f
cw_ckd ckd vss 50f
cw_ckm ckm vss 50f

* SELECTS
* The DAC1 units' select is high for periods 2 and 3, the DAC2 units' for periods 6 and 7, so that
* seven units switch at a time and no other edge falls in a DAC's steady windows. A select settles
* 5 ns after the rising edge, as the logic's do once the comparators have decided, and the units
* take it at the falling edge. Each window of one period from a rising edge then holds one edge of
* a unit or none: rising, high, falling, low (windows 2 to 5 for DAC1, 6 to 9 for DAC2).
vsel1 sel1 0 pulse(0 {vdd} {edge+2*period+settle} 0.1n 0.1n {2*period-0.1n} {20*period})
vsel2 sel2 0 pulse(0 {vdd} {edge+6*period+settle} 0.1n 0.1n {2*period-0.1n} {20*period})

* DAC UNITS
* Each DAC1 and DAC2 unit on its own switch, into virtual grounds at the references' midpoint. A
* current-controlled source integrates each unit's differential current on 1 nF, 1 V for 1 pC, so
* that long steps between edges do not cost accuracy. The unit resistors are single devices of the
* value of int1's 14 segments and of int2's unit.
vmiddle ground 0 {(vrefp+vrefn)/2}
vclear clear 0 pwl(0 1 1n 1 1.001n 0)
.model clear_switch sw(vt=0.5 vh=0 ron=1 roff=1e15)

xswitch1_0 sel1 ckd ckm op1_0 on1_0 vrefp vrefn vdd vss dacsw
xunit1_0p op1_0 meter1_0p vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit1_0n on1_0 meter1_0n vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter1_0p meter1_0p ground 0
vmeter1_0n meter1_0n ground 0
fcharge1_0p 0 charge1_0 vmeter1_0p 1e3
fcharge1_0n charge1_0 0 vmeter1_0n 1e3
ccharge1_0 charge1_0 0 1n
scharge1_0 charge1_0 0 clear 0 clear_switch

xswitch1_1 sel1 ckd ckm op1_1 on1_1 vrefp vrefn vdd vss dacsw
xunit1_1p op1_1 meter1_1p vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit1_1n on1_1 meter1_1n vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter1_1p meter1_1p ground 0
vmeter1_1n meter1_1n ground 0
fcharge1_1p 0 charge1_1 vmeter1_1p 1e3
fcharge1_1n charge1_1 0 vmeter1_1n 1e3
ccharge1_1 charge1_1 0 1n
scharge1_1 charge1_1 0 clear 0 clear_switch

xswitch1_2 sel1 ckd ckm op1_2 on1_2 vrefp vrefn vdd vss dacsw
xunit1_2p op1_2 meter1_2p vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit1_2n on1_2 meter1_2n vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter1_2p meter1_2p ground 0
vmeter1_2n meter1_2n ground 0
fcharge1_2p 0 charge1_2 vmeter1_2p 1e3
fcharge1_2n charge1_2 0 vmeter1_2n 1e3
ccharge1_2 charge1_2 0 1n
scharge1_2 charge1_2 0 clear 0 clear_switch

xswitch1_3 sel1 ckd ckm op1_3 on1_3 vrefp vrefn vdd vss dacsw
xunit1_3p op1_3 meter1_3p vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit1_3n on1_3 meter1_3n vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter1_3p meter1_3p ground 0
vmeter1_3n meter1_3n ground 0
fcharge1_3p 0 charge1_3 vmeter1_3p 1e3
fcharge1_3n charge1_3 0 vmeter1_3n 1e3
ccharge1_3 charge1_3 0 1n
scharge1_3 charge1_3 0 clear 0 clear_switch

xswitch1_4 sel1 ckd ckm op1_4 on1_4 vrefp vrefn vdd vss dacsw
xunit1_4p op1_4 meter1_4p vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit1_4n on1_4 meter1_4n vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter1_4p meter1_4p ground 0
vmeter1_4n meter1_4n ground 0
fcharge1_4p 0 charge1_4 vmeter1_4p 1e3
fcharge1_4n charge1_4 0 vmeter1_4n 1e3
ccharge1_4 charge1_4 0 1n
scharge1_4 charge1_4 0 clear 0 clear_switch

xswitch1_5 sel1 ckd ckm op1_5 on1_5 vrefp vrefn vdd vss dacsw
xunit1_5p op1_5 meter1_5p vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit1_5n on1_5 meter1_5n vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter1_5p meter1_5p ground 0
vmeter1_5n meter1_5n ground 0
fcharge1_5p 0 charge1_5 vmeter1_5p 1e3
fcharge1_5n charge1_5 0 vmeter1_5n 1e3
ccharge1_5 charge1_5 0 1n
scharge1_5 charge1_5 0 clear 0 clear_switch

xswitch1_6 sel1 ckd ckm op1_6 on1_6 vrefp vrefn vdd vss dacsw
xunit1_6p op1_6 meter1_6p vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit1_6n on1_6 meter1_6n vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter1_6p meter1_6p ground 0
vmeter1_6n meter1_6n ground 0
fcharge1_6p 0 charge1_6 vmeter1_6p 1e3
fcharge1_6n charge1_6 0 vmeter1_6n 1e3
ccharge1_6 charge1_6 0 1n
scharge1_6 charge1_6 0 clear 0 clear_switch

xswitch2_0 sel2 ckd ckm op2_0 on2_0 vrefp vrefn vdd vss dacsw
xunit2_0p op2_0 meter2_0p vss sky130_fd_pr__res_high_po W=0.69 L=762.70
xunit2_0n on2_0 meter2_0n vss sky130_fd_pr__res_high_po W=0.69 L=762.70
vmeter2_0p meter2_0p ground 0
vmeter2_0n meter2_0n ground 0
fcharge2_0p 0 charge2_0 vmeter2_0p 1e3
fcharge2_0n charge2_0 0 vmeter2_0n 1e3
ccharge2_0 charge2_0 0 1n
scharge2_0 charge2_0 0 clear 0 clear_switch

xswitch2_1 sel2 ckd ckm op2_1 on2_1 vrefp vrefn vdd vss dacsw
xunit2_1p op2_1 meter2_1p vss sky130_fd_pr__res_high_po W=0.69 L=762.70
xunit2_1n on2_1 meter2_1n vss sky130_fd_pr__res_high_po W=0.69 L=762.70
vmeter2_1p meter2_1p ground 0
vmeter2_1n meter2_1n ground 0
fcharge2_1p 0 charge2_1 vmeter2_1p 1e3
fcharge2_1n charge2_1 0 vmeter2_1n 1e3
ccharge2_1 charge2_1 0 1n
scharge2_1 charge2_1 0 clear 0 clear_switch

xswitch2_2 sel2 ckd ckm op2_2 on2_2 vrefp vrefn vdd vss dacsw
xunit2_2p op2_2 meter2_2p vss sky130_fd_pr__res_high_po W=0.69 L=762.70
xunit2_2n on2_2 meter2_2n vss sky130_fd_pr__res_high_po W=0.69 L=762.70
vmeter2_2p meter2_2p ground 0
vmeter2_2n meter2_2n ground 0
fcharge2_2p 0 charge2_2 vmeter2_2p 1e3
fcharge2_2n charge2_2 0 vmeter2_2n 1e3
ccharge2_2 charge2_2 0 1n
scharge2_2 charge2_2 0 clear 0 clear_switch

xswitch2_3 sel2 ckd ckm op2_3 on2_3 vrefp vrefn vdd vss dacsw
xunit2_3p op2_3 meter2_3p vss sky130_fd_pr__res_high_po W=0.69 L=762.70
xunit2_3n on2_3 meter2_3n vss sky130_fd_pr__res_high_po W=0.69 L=762.70
vmeter2_3p meter2_3p ground 0
vmeter2_3n meter2_3n ground 0
fcharge2_3p 0 charge2_3 vmeter2_3p 1e3
fcharge2_3n charge2_3 0 vmeter2_3n 1e3
ccharge2_3 charge2_3 0 1n
scharge2_3 charge2_3 0 clear 0 clear_switch

xswitch2_4 sel2 ckd ckm op2_4 on2_4 vrefp vrefn vdd vss dacsw
xunit2_4p op2_4 meter2_4p vss sky130_fd_pr__res_high_po W=0.69 L=762.70
xunit2_4n on2_4 meter2_4n vss sky130_fd_pr__res_high_po W=0.69 L=762.70
vmeter2_4p meter2_4p ground 0
vmeter2_4n meter2_4n ground 0
fcharge2_4p 0 charge2_4 vmeter2_4p 1e3
fcharge2_4n charge2_4 0 vmeter2_4n 1e3
ccharge2_4 charge2_4 0 1n
scharge2_4 charge2_4 0 clear 0 clear_switch

xswitch2_5 sel2 ckd ckm op2_5 on2_5 vrefp vrefn vdd vss dacsw
xunit2_5p op2_5 meter2_5p vss sky130_fd_pr__res_high_po W=0.69 L=762.70
xunit2_5n on2_5 meter2_5n vss sky130_fd_pr__res_high_po W=0.69 L=762.70
vmeter2_5p meter2_5p ground 0
vmeter2_5n meter2_5n ground 0
fcharge2_5p 0 charge2_5 vmeter2_5p 1e3
fcharge2_5n charge2_5 0 vmeter2_5n 1e3
ccharge2_5 charge2_5 0 1n
scharge2_5 charge2_5 0 clear 0 clear_switch

xswitch2_6 sel2 ckd ckm op2_6 on2_6 vrefp vrefn vdd vss dacsw
xunit2_6p op2_6 meter2_6p vss sky130_fd_pr__res_high_po W=0.69 L=762.70
xunit2_6n on2_6 meter2_6n vss sky130_fd_pr__res_high_po W=0.69 L=762.70
vmeter2_6p meter2_6p ground 0
vmeter2_6n meter2_6n ground 0
fcharge2_6p 0 charge2_6 vmeter2_6p 1e3
fcharge2_6n charge2_6 0 vmeter2_6n 1e3
ccharge2_6 charge2_6 0 1n
scharge2_6 charge2_6 0 clear 0 clear_switch

* SOLVER
* reltol 3e-5 with a 0.5 ns ceiling reads each unit's charge within 0.3 aC of a 10 ps ceiling, for a
* tenth of its CPU (doc/notes/dac-edge-charge-deck.md)
.option klu reltol=3e-5

.control
set num_threads=1
tran 10p $&stop 0 500p

* CHARGES
meas tran at1_0_2 find v(charge1_0) at=$&window2
meas tran at1_0_3 find v(charge1_0) at=$&window3
meas tran at1_0_4 find v(charge1_0) at=$&window4
meas tran at1_0_5 find v(charge1_0) at=$&window5
meas tran at1_0_6 find v(charge1_0) at=$&window6
meas tran at1_1_2 find v(charge1_1) at=$&window2
meas tran at1_1_3 find v(charge1_1) at=$&window3
meas tran at1_1_4 find v(charge1_1) at=$&window4
meas tran at1_1_5 find v(charge1_1) at=$&window5
meas tran at1_1_6 find v(charge1_1) at=$&window6
meas tran at1_2_2 find v(charge1_2) at=$&window2
meas tran at1_2_3 find v(charge1_2) at=$&window3
meas tran at1_2_4 find v(charge1_2) at=$&window4
meas tran at1_2_5 find v(charge1_2) at=$&window5
meas tran at1_2_6 find v(charge1_2) at=$&window6
meas tran at1_3_2 find v(charge1_3) at=$&window2
meas tran at1_3_3 find v(charge1_3) at=$&window3
meas tran at1_3_4 find v(charge1_3) at=$&window4
meas tran at1_3_5 find v(charge1_3) at=$&window5
meas tran at1_3_6 find v(charge1_3) at=$&window6
meas tran at1_4_2 find v(charge1_4) at=$&window2
meas tran at1_4_3 find v(charge1_4) at=$&window3
meas tran at1_4_4 find v(charge1_4) at=$&window4
meas tran at1_4_5 find v(charge1_4) at=$&window5
meas tran at1_4_6 find v(charge1_4) at=$&window6
meas tran at1_5_2 find v(charge1_5) at=$&window2
meas tran at1_5_3 find v(charge1_5) at=$&window3
meas tran at1_5_4 find v(charge1_5) at=$&window4
meas tran at1_5_5 find v(charge1_5) at=$&window5
meas tran at1_5_6 find v(charge1_5) at=$&window6
meas tran at1_6_2 find v(charge1_6) at=$&window2
meas tran at1_6_3 find v(charge1_6) at=$&window3
meas tran at1_6_4 find v(charge1_6) at=$&window4
meas tran at1_6_5 find v(charge1_6) at=$&window5
meas tran at1_6_6 find v(charge1_6) at=$&window6
meas tran at2_0_6 find v(charge2_0) at=$&window6
meas tran at2_0_7 find v(charge2_0) at=$&window7
meas tran at2_0_8 find v(charge2_0) at=$&window8
meas tran at2_0_9 find v(charge2_0) at=$&window9
meas tran at2_0_10 find v(charge2_0) at=$&window10
meas tran at2_1_6 find v(charge2_1) at=$&window6
meas tran at2_1_7 find v(charge2_1) at=$&window7
meas tran at2_1_8 find v(charge2_1) at=$&window8
meas tran at2_1_9 find v(charge2_1) at=$&window9
meas tran at2_1_10 find v(charge2_1) at=$&window10
meas tran at2_2_6 find v(charge2_2) at=$&window6
meas tran at2_2_7 find v(charge2_2) at=$&window7
meas tran at2_2_8 find v(charge2_2) at=$&window8
meas tran at2_2_9 find v(charge2_2) at=$&window9
meas tran at2_2_10 find v(charge2_2) at=$&window10
meas tran at2_3_6 find v(charge2_3) at=$&window6
meas tran at2_3_7 find v(charge2_3) at=$&window7
meas tran at2_3_8 find v(charge2_3) at=$&window8
meas tran at2_3_9 find v(charge2_3) at=$&window9
meas tran at2_3_10 find v(charge2_3) at=$&window10
meas tran at2_4_6 find v(charge2_4) at=$&window6
meas tran at2_4_7 find v(charge2_4) at=$&window7
meas tran at2_4_8 find v(charge2_4) at=$&window8
meas tran at2_4_9 find v(charge2_4) at=$&window9
meas tran at2_4_10 find v(charge2_4) at=$&window10
meas tran at2_5_6 find v(charge2_5) at=$&window6
meas tran at2_5_7 find v(charge2_5) at=$&window7
meas tran at2_5_8 find v(charge2_5) at=$&window8
meas tran at2_5_9 find v(charge2_5) at=$&window9
meas tran at2_5_10 find v(charge2_5) at=$&window10
meas tran at2_6_6 find v(charge2_6) at=$&window6
meas tran at2_6_7 find v(charge2_6) at=$&window7
meas tran at2_6_8 find v(charge2_6) at=$&window8
meas tran at2_6_9 find v(charge2_6) at=$&window9
meas tran at2_6_10 find v(charge2_6) at=$&window10
let edge1_0_ac = 1e6*((at1_0_3 - at1_0_2) + (at1_0_5 - at1_0_4) - (at1_0_4 - at1_0_3) - (at1_0_6 - at1_0_5))/2
let edge1_1_ac = 1e6*((at1_1_3 - at1_1_2) + (at1_1_5 - at1_1_4) - (at1_1_4 - at1_1_3) - (at1_1_6 - at1_1_5))/2
let edge1_2_ac = 1e6*((at1_2_3 - at1_2_2) + (at1_2_5 - at1_2_4) - (at1_2_4 - at1_2_3) - (at1_2_6 - at1_2_5))/2
let edge1_3_ac = 1e6*((at1_3_3 - at1_3_2) + (at1_3_5 - at1_3_4) - (at1_3_4 - at1_3_3) - (at1_3_6 - at1_3_5))/2
let edge1_4_ac = 1e6*((at1_4_3 - at1_4_2) + (at1_4_5 - at1_4_4) - (at1_4_4 - at1_4_3) - (at1_4_6 - at1_4_5))/2
let edge1_5_ac = 1e6*((at1_5_3 - at1_5_2) + (at1_5_5 - at1_5_4) - (at1_5_4 - at1_5_3) - (at1_5_6 - at1_5_5))/2
let edge1_6_ac = 1e6*((at1_6_3 - at1_6_2) + (at1_6_5 - at1_6_4) - (at1_6_4 - at1_6_3) - (at1_6_6 - at1_6_5))/2
let edge2_0_ac = 1e6*((at2_0_7 - at2_0_6) + (at2_0_9 - at2_0_8) - (at2_0_8 - at2_0_7) - (at2_0_10 - at2_0_9))/2
let edge2_1_ac = 1e6*((at2_1_7 - at2_1_6) + (at2_1_9 - at2_1_8) - (at2_1_8 - at2_1_7) - (at2_1_10 - at2_1_9))/2
let edge2_2_ac = 1e6*((at2_2_7 - at2_2_6) + (at2_2_9 - at2_2_8) - (at2_2_8 - at2_2_7) - (at2_2_10 - at2_2_9))/2
let edge2_3_ac = 1e6*((at2_3_7 - at2_3_6) + (at2_3_9 - at2_3_8) - (at2_3_8 - at2_3_7) - (at2_3_10 - at2_3_9))/2
let edge2_4_ac = 1e6*((at2_4_7 - at2_4_6) + (at2_4_9 - at2_4_8) - (at2_4_8 - at2_4_7) - (at2_4_10 - at2_4_9))/2
let edge2_5_ac = 1e6*((at2_5_7 - at2_5_6) + (at2_5_9 - at2_5_8) - (at2_5_8 - at2_5_7) - (at2_5_10 - at2_5_9))/2
let edge2_6_ac = 1e6*((at2_6_7 - at2_6_6) + (at2_6_9 - at2_6_8) - (at2_6_8 - at2_6_7) - (at2_6_10 - at2_6_9))/2
let edge1 = vector(7)
let edge2 = vector(7)
let edge1[0] = edge1_0_ac
let edge1[1] = edge1_1_ac
let edge1[2] = edge1_2_ac
let edge1[3] = edge1_3_ac
let edge1[4] = edge1_4_ac
let edge1[5] = edge1_5_ac
let edge1[6] = edge1_6_ac
let edge2[0] = edge2_0_ac
let edge2[1] = edge2_1_ac
let edge2[2] = edge2_2_ac
let edge2[3] = edge2_3_ac
let edge2[4] = edge2_4_ac
let edge2[5] = edge2_5_ac
let edge2[6] = edge2_6_ac
print edge1_0_ac edge1_1_ac edge1_2_ac edge1_3_ac edge1_4_ac edge1_5_ac edge1_6_ac
print edge2_0_ac edge2_1_ac edge2_2_ac edge2_3_ac edge2_4_ac edge2_5_ac edge2_6_ac
let charge_ac = vecmax(abs(edge1))
let dac2_mean_ac = mean(edge2)
echo "charge_aC = $&charge_ac"
echo "dac2_mean_aC = $&dac2_mean_ac"

* DELAY
* From clk falling to the first DAC1 unit's differential current crossing zero, the mean of its two
* outputs' crossings at the rising and the falling unit edge
meas tran clk_rise when v(clk)=$&half_vdd fall=1 from=$&window2
meas tran ckd_rise when v(ckd)=$&half_vdd fall=1 from=$&window2
meas tran op_rise when v(op1_0)=$&middle cross=1 from=$&window2
meas tran on_rise when v(on1_0)=$&middle cross=1 from=$&window2
meas tran clk_fall when v(clk)=$&half_vdd fall=1 from=$&window4
meas tran ckd_fall when v(ckd)=$&half_vdd fall=1 from=$&window4
meas tran op_fall when v(op1_0)=$&middle cross=1 from=$&window4
meas tran on_fall when v(on1_0)=$&middle cross=1 from=$&window4
let dac_delay_ns = 1e9*((op_rise + on_rise)/2 - clk_rise + (op_fall + on_fall)/2 - clk_fall)/2
let ckd_delay_ns = 1e9*((op_rise + on_rise)/2 - ckd_rise + (op_fall + on_fall)/2 - ckd_fall)/2
echo "dac_delay_ns = $&dac_delay_ns"
echo "ckd_delay_ns = $&ckd_delay_ns"
.endc
.end
