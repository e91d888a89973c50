moodsm dacsw bench: switch resistance to vrefp and vrefn, and delay from sel to the switch outputs
.param period={1/fclk}
.param unit_current={0.5/252k}
.csparam period={period}
.csparam unit_current={unit_current}
.csparam middle={(vrefp+vrefn)/2}
.csparam half_vdd={vdd/2}

* SUPPLY AND REFERENCES
* Both references are ideal for the resistance, so that only the switches drop voltage.
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_source vrefp 0 {vrefp}
vrefn_source vrefn 0 {vrefn}
vhigh high 0 {vdd}
vlow low 0 0

* SWITCH RESISTANCE
* Each output sources or sinks the current of one unit at full scale into a 0.5 V virtual ground.
xhigh high op_high on_high vrefp vrefn vdd vss dacsw
xlow low op_low on_low vrefp vrefn vdd vss dacsw
iop_high op_high 0 {unit_current}
ion_low on_low 0 {unit_current}
iop_low 0 op_low {unit_current}
ion_high 0 on_high {unit_current}

* UNIT RESISTOR
* Ru1 at the corner, from 1 V across one DAC1 unit
vunit unit_top 0 1
xunit unit_top 0 vss sky130_fd_pr__res_high_po W=1.41 L=1093.02

* SWITCHING
* sel comes from a dac_bridge in the modulator, so it gets the bridge's 0.1 ns edges. Each output
* drives one DAC1 unit into a virtual ground held at the references' midpoint.
vsel sel 0 pulse(0 {vdd} {period/4} 0.1n 0.1n {period/2-0.1n} {period})
xswitch sel op on vrefp vrefn vdd vss dacsw
vground_p ground_p 0 {(vrefp+vrefn)/2}
vground_n ground_n 0 {(vrefp+vrefn)/2}
xload_p op ground_p vss sky130_fd_pr__res_high_po W=1.41 L=1093.02
xload_n on ground_n vss sky130_fd_pr__res_high_po W=1.41 L=1093.02

.control
set num_threads=1

* RESISTANCE
op
let ron_p = max(v(vrefp) - v(op_high), v(vrefp) - v(on_low))/unit_current
let ron_n = max(v(op_low) - v(vrefn), v(on_high) - v(vrefn))/unit_current
let ru1_kohm = 1/abs(i(vunit))/1000
let ron_ru1_pct = 100*max(ron_p, ron_n)/(1000*ru1_kohm)
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "ru1_kohm = $&ru1_kohm"
echo "ron_ru1_pct = $&ron_ru1_pct"

* DELAY
* From sel at half of vdd to each output at the references' midpoint, for both edges of sel
let stop = period
tran 10p $&stop 0 20p
meas tran sel_rise when v(sel)=$&half_vdd rise=1
meas tran sel_fall when v(sel)=$&half_vdd fall=1
meas tran op_rise when v(op)=$&middle rise=1
meas tran on_fall when v(on)=$&middle fall=1
meas tran op_fall when v(op)=$&middle fall=1
meas tran on_rise when v(on)=$&middle rise=1
let delay_on_ns = 1e9*max(op_rise - sel_rise, on_fall - sel_rise)
let delay_off_ns = 1e9*max(op_fall - sel_fall, on_rise - sel_fall)
let delay_ns = max(delay_on_ns, delay_off_ns)
echo "delay_sel_high_ns = $&delay_on_ns"
echo "delay_sel_low_ns = $&delay_off_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
