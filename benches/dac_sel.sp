moodsm dac_sel bench: a DAC unit's edge charge with its sel from a flip-flop and with unequal sel edges
.param period={1/fclk}
.param edge={period/4}
.param settle=5n
.csparam half_vdd={vdd/2}
.csparam stop={edge+6*period}
.csparam window2={edge+2*period}
.csparam window3={edge+3*period}
.csparam window4={edge+4*period}
.csparam window5={edge+5*period}
.csparam window6={edge+6*period}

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
vclock clock_source 0 pulse(0 {vdd} {edge} 0.5n 0.5n {period/2-0.5n} {period})
rclock clock_source clk 50
xclock clk ckc ckd ckm vdd vss clkgen
cw_ckc ckc vss 30f
cw_ckd ckd vss 50f
cw_ckm ckm vss 50f

* SELECTS
* Three copies of one DAC1 unit take the same select, high for periods 2 and 3, each from its own
* driver: equal 0.1 ns edges, the kit's dfxtp_1 clocked 5 ns after the rising edge with 9 fF on its
* output, whose rise lags its fall (flop_skew_ps), and a ramp whose rise takes 0.15 ns against a
* 0.1 ns fall, so that the rising edge's midpoint is 25 ps late.
vsel_equal sel_equal 0 pulse(0 {vdd} {edge+2*period+settle} 0.1n 0.1n {2*period-0.1n} {20*period})
vsel_skew sel_skew 0 pulse(0 {vdd} {edge+2*period+settle} 0.15n 0.1n {2*period-0.125n} {20*period})
vflop_d flop_d 0 pulse(0 {vdd} {edge+2*period+1n} 0.1n 0.1n {2*period-0.1n} {20*period})
vflop_clock flop_clock 0 pulse(0 {vdd} {edge+settle-0.15n} 0.1n 0.1n {period/2} {period})
xflop flop_clock flop_d vss vss vdd vdd sel_flop sky130_fd_sc_hd__dfxtp_1
cw_flop sel_flop vss 9f

* DAC UNITS
* As in the dac_edge bench, each copy's differential current integrated on 1 nF, 1 V for 1 pC.
* Eleven more units with a static select give ckd and ckm the modulator's load.
vmiddle ground 0 {(vrefp+vrefn)/2}
vsel_low sel_low 0 0
vclear clear 0 pwl(0 1 1n 1 1.001n 0)
.model clear_switch sw(vt=0.5 vh=0 ron=1 roff=1e15)

xswitch_equal sel_equal ckd ckm op_equal on_equal vrefp vrefn vdd vss dacsw
xunit_equalp op_equal meter_equalp vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit_equaln on_equal meter_equaln vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter_equalp meter_equalp ground 0
vmeter_equaln meter_equaln ground 0
fcharge_equalp 0 charge_equal vmeter_equalp 1e3
fcharge_equaln charge_equal 0 vmeter_equaln 1e3
ccharge_equal charge_equal 0 1n
scharge_equal charge_equal 0 clear 0 clear_switch

xswitch_flop sel_flop ckd ckm op_flop on_flop vrefp vrefn vdd vss dacsw
xunit_flopp op_flop meter_flopp vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit_flopn on_flop meter_flopn vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter_flopp meter_flopp ground 0
vmeter_flopn meter_flopn ground 0
fcharge_flopp 0 charge_flop vmeter_flopp 1e3
fcharge_flopn charge_flop 0 vmeter_flopn 1e3
ccharge_flop charge_flop 0 1n
scharge_flop charge_flop 0 clear 0 clear_switch

xswitch_skew sel_skew ckd ckm op_skew on_skew vrefp vrefn vdd vss dacsw
xunit_skewp op_skew meter_skewp vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xunit_skewn on_skew meter_skewn vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
vmeter_skewp meter_skewp ground 0
vmeter_skewn meter_skewn ground 0
fcharge_skewp 0 charge_skew vmeter_skewp 1e3
fcharge_skewn charge_skew 0 vmeter_skewn 1e3
ccharge_skew charge_skew 0 1n
scharge_skew charge_skew 0 clear 0 clear_switch

xload0 sel_low ckd ckm load0p load0n vrefp vrefn vdd vss dacsw
rload0p load0p ground 252k
rload0n load0n ground 252k
xload1 sel_low ckd ckm load1p load1n vrefp vrefn vdd vss dacsw
rload1p load1p ground 252k
rload1n load1n ground 252k
xload2 sel_low ckd ckm load2p load2n vrefp vrefn vdd vss dacsw
rload2p load2p ground 252k
rload2n load2n ground 252k
xload3 sel_low ckd ckm load3p load3n vrefp vrefn vdd vss dacsw
rload3p load3p ground 252k
rload3n load3n ground 252k
xload4 sel_low ckd ckm load4p load4n vrefp vrefn vdd vss dacsw
rload4p load4p ground 252k
rload4n load4n ground 252k
xload5 sel_low ckd ckm load5p load5n vrefp vrefn vdd vss dacsw
rload5p load5p ground 252k
rload5n load5n ground 252k
xload6 sel_low ckd ckm load6p load6n vrefp vrefn vdd vss dacsw
rload6p load6p ground 252k
rload6n load6n ground 252k
xload7 sel_low ckd ckm load7p load7n vrefp vrefn vdd vss dacsw
rload7p load7p ground 252k
rload7n load7n ground 252k
xload8 sel_low ckd ckm load8p load8n vrefp vrefn vdd vss dacsw
rload8p load8p ground 252k
rload8n load8n ground 252k
xload9 sel_low ckd ckm load9p load9n vrefp vrefn vdd vss dacsw
rload9p load9p ground 252k
rload9n load9n ground 252k
xload10 sel_low ckd ckm load10p load10n vrefp vrefn vdd vss dacsw
rload10p load10p ground 252k
rload10n load10n ground 252k

* SOLVER
.option klu reltol=3e-5

.control
set num_threads=1
tran 10p $&stop 0 500p

* CHARGES
meas tran at_equal_2 find v(charge_equal) at=$&window2
meas tran at_equal_3 find v(charge_equal) at=$&window3
meas tran at_equal_4 find v(charge_equal) at=$&window4
meas tran at_equal_5 find v(charge_equal) at=$&window5
meas tran at_equal_6 find v(charge_equal) at=$&window6
meas tran at_flop_2 find v(charge_flop) at=$&window2
meas tran at_flop_3 find v(charge_flop) at=$&window3
meas tran at_flop_4 find v(charge_flop) at=$&window4
meas tran at_flop_5 find v(charge_flop) at=$&window5
meas tran at_flop_6 find v(charge_flop) at=$&window6
meas tran at_skew_2 find v(charge_skew) at=$&window2
meas tran at_skew_3 find v(charge_skew) at=$&window3
meas tran at_skew_4 find v(charge_skew) at=$&window4
meas tran at_skew_5 find v(charge_skew) at=$&window5
meas tran at_skew_6 find v(charge_skew) at=$&window6
let equal_ac = 1e6*((at_equal_3 - at_equal_2) + (at_equal_5 - at_equal_4) - (at_equal_4 - at_equal_3) - (at_equal_6 - at_equal_5))/2
let flop_ac = 1e6*((at_flop_3 - at_flop_2) + (at_flop_5 - at_flop_4) - (at_flop_4 - at_flop_3) - (at_flop_6 - at_flop_5))/2
let skew_ac = 1e6*((at_skew_3 - at_skew_2) + (at_skew_5 - at_skew_4) - (at_skew_4 - at_skew_3) - (at_skew_6 - at_skew_5))/2
let flop_shift = abs(flop_ac - equal_ac)
let skew_shift = abs(skew_ac - equal_ac)
let shift_ac = max(flop_shift, skew_shift)
echo "equal_aC = $&equal_ac"
echo "flop_aC = $&flop_ac"
echo "skew_aC = $&skew_ac"
echo "shift_aC = $&shift_ac"

* SELECT EDGES
* the flip-flop output's rising and falling midpoints after its clock, and their difference
meas tran flop_clock_up when v(flop_clock)=$&half_vdd rise=1 from=$&window2
meas tran flop_up when v(sel_flop)=$&half_vdd rise=1 from=$&window2
meas tran flop_clock_down when v(flop_clock)=$&half_vdd rise=1 from=$&window4
meas tran flop_down when v(sel_flop)=$&half_vdd fall=1 from=$&window4
let flop_skew_ps = 1e12*((flop_up - flop_clock_up) - (flop_down - flop_clock_down))
echo "flop_skew_ps = $&flop_skew_ps"
.endc
.end
