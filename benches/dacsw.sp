moodsm dacsw bench: switch resistance to vrefp and vrefn
.param unit_current={0.5/252k}
.csparam unit_current={unit_current}

* SUPPLY AND REFERENCES
* Both references are ideal for the resistance, so that only the switches drop voltage.
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_source vrefp 0 {vrefp}
vrefn_source vrefn 0 {vrefn}
vhigh high 0 {vdd}
vlow low 0 0
vckd ckd 0 {vdd}
vckm ckm 0 {vdd}

* SWITCH RESISTANCE
* Each output sources or sinks the current of one unit at full scale into a 0.5 V virtual ground.
* ckd is held high, so each master latch follows its sel, and 1 kOhm resistors hold the slave
* latches in the same state, where they carry no current.
xhigh high ckd ckm op_high on_high vrefp vrefn vdd vss dacsw
xlow low ckd ckm op_low on_low vrefp vrefn vdd vss dacsw
rhold_high_q xhigh.q high 1k
rhold_high_qb xhigh.qb low 1k
rhold_low_q xlow.q low 1k
rhold_low_qb xlow.qb high 1k
iop_high op_high 0 {unit_current}
ion_low on_low 0 {unit_current}
iop_low 0 op_low {unit_current}
ion_high 0 on_high {unit_current}

* UNIT RESISTOR
* Ru1 at the corner, from 1 V across one DAC1 unit
vunit unit_top 0 1
xunit unit_top 0 vss sky130_fd_pr__res_high_po W=1.41 L=1093.02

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
.endc
.end
