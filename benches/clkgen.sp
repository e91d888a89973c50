moodsm clkgen bench: delays and edge times of ckc, ckd and ckm from clk, with the modulator's loads
.param period={1/fclk}
.param edge={period/4}
.param fullscale={vrefp-vrefn}
.csparam period={period}
.csparam edge={edge}
.csparam low={0.1*vdd}
.csparam half={0.5*vdd}
.csparam high={0.9*vdd}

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

* CKC LOAD
* the seven comparators on their ladder, deciding a 3 MHz sine
vinp inp_source 0 sin({vincm} {fullscale/8} {3*fclk/16})
vinn inn_source 0 sin({vincm} {-fullscale/8} {3*fclk/16})
rinp inp_source x2p 1.5k
rinn inn_source x2n 1.5k
xladder vrefp vrefn t0 t1 t2 t3 t4 t5 t6 vss ladder
xcomp0 x2p x2n t0 t6 ckc q0 vdd vss comparator
xcomp1 x2p x2n t1 t5 ckc q1 vdd vss comparator
xcomp2 x2p x2n t2 t4 ckc q2 vdd vss comparator
xcomp3 x2p x2n t3 t3 ckc q3 vdd vss comparator
xcomp4 x2p x2n t4 t2 ckc q4 vdd vss comparator
xcomp5 x2p x2n t5 t1 ckc q5 vdd vss comparator
xcomp6 x2p x2n t6 t0 ckc q6 vdd vss comparator
cw_x2p x2p vss 40f
cw_x2n x2n vss 40f
cw_ckc ckc vss 30f
cw_vcm t3 vss 20f

* CKD AND CKM LOAD
* the fourteen DAC units and the logic's input bridge, as in the modulator
vlow low 0 0
vmiddle middle 0 {(vrefp+vrefn)/2}
xdac0 low ckd ckm op0 on0 vrefp vrefn vdd vss dacsw
rop0 op0 middle 252k
ron0 on0 middle 252k
xdac1 low ckd ckm op1 on1 vrefp vrefn vdd vss dacsw
rop1 op1 middle 252k
ron1 on1 middle 252k
xdac2 low ckd ckm op2 on2 vrefp vrefn vdd vss dacsw
rop2 op2 middle 252k
ron2 on2 middle 252k
xdac3 low ckd ckm op3 on3 vrefp vrefn vdd vss dacsw
rop3 op3 middle 252k
ron3 on3 middle 252k
xdac4 low ckd ckm op4 on4 vrefp vrefn vdd vss dacsw
rop4 op4 middle 252k
ron4 on4 middle 252k
xdac5 low ckd ckm op5 on5 vrefp vrefn vdd vss dacsw
rop5 op5 middle 252k
ron5 on5 middle 252k
xdac6 low ckd ckm op6 on6 vrefp vrefn vdd vss dacsw
rop6 op6 middle 252k
ron6 on6 middle 252k
xdac7 low ckd ckm op7 on7 vrefp vrefn vdd vss dacsw
rop7 op7 middle 252k
ron7 on7 middle 252k
xdac8 low ckd ckm op8 on8 vrefp vrefn vdd vss dacsw
rop8 op8 middle 252k
ron8 on8 middle 252k
xdac9 low ckd ckm op9 on9 vrefp vrefn vdd vss dacsw
rop9 op9 middle 252k
ron9 on9 middle 252k
xdac10 low ckd ckm op10 on10 vrefp vrefn vdd vss dacsw
rop10 op10 middle 252k
ron10 on10 middle 252k
xdac11 low ckd ckm op11 on11 vrefp vrefn vdd vss dacsw
rop11 op11 middle 252k
ron11 on11 middle 252k
xdac12 low ckd ckm op12 on12 vrefp vrefn vdd vss dacsw
rop12 op12 middle 252k
ron12 on12 middle 252k
xdac13 low ckd ckm op13 on13 vrefp vrefn vdd vss dacsw
rop13 op13 middle 252k
ron13 on13 middle 252k
cw_ckd ckd vss 50f
cw_ckm ckm vss 50f
.model dwa_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n)
aload [q6 q5 q4 q3 q2 q1 q0 ckd] [dq6 dq5 dq4 dq3 dq2 dq1 dq0 dckd] dwa_in

.control
set num_threads=1
let stop = edge + 2.75*period
save v(clk) v(ckc) v(ckd) v(ckm)
tran 20p $&stop 0 50p

* DELAYS
* the second clock period, from clk at half swing to each phase at half swing
meas tran clk_up when v(clk)=$&half rise=2
meas tran clk_down when v(clk)=$&half fall=2
meas tran ckc_up when v(ckc)=$&half rise=2
meas tran ckc_down when v(ckc)=$&half fall=2
meas tran ckd_up when v(ckd)=$&half rise=2
meas tran ckd_down when v(ckd)=$&half fall=2
meas tran ckm_down when v(ckm)=$&half fall=2
meas tran ckm_up when v(ckm)=$&half rise=2
let ckc_rise_delay_ns = 1e9*(ckc_up - clk_up)
let ckc_fall_delay_ns = 1e9*(ckc_down - clk_down)
let ckd_rise_delay_ns = 1e9*(ckd_up - clk_up)
let ckd_fall_delay_ns = 1e9*(ckd_down - clk_down)

* BREAK
* ckm must fall before ckd, and stays low while the units' latches change
let break_lead_ns = 1e9*(ckd_down - ckm_down)
let break_ns = 1e9*(ckm_up - ckm_down)

* EDGES
* 10 to 90 % of vdd
meas tran ckc_rise_start when v(ckc)=$&low rise=2
meas tran ckc_rise_end when v(ckc)=$&high rise=2
meas tran ckc_fall_start when v(ckc)=$&high fall=2
meas tran ckc_fall_end when v(ckc)=$&low fall=2
meas tran ckd_rise_start when v(ckd)=$&low rise=2
meas tran ckd_rise_end when v(ckd)=$&high rise=2
meas tran ckd_fall_start when v(ckd)=$&high fall=2
meas tran ckd_fall_end when v(ckd)=$&low fall=2
meas tran ckm_rise_start when v(ckm)=$&low rise=2
meas tran ckm_rise_end when v(ckm)=$&high rise=2
let ckc_rise_ns = 1e9*(ckc_rise_end - ckc_rise_start)
let ckc_fall_ns = 1e9*(ckc_fall_end - ckc_fall_start)
let ckd_rise_ns = 1e9*(ckd_rise_end - ckd_rise_start)
let ckd_fall_ns = 1e9*(ckd_fall_end - ckd_fall_start)
let ckm_rise_ns = 1e9*(ckm_rise_end - ckm_rise_start)
print ckc_rise_delay_ns ckc_fall_delay_ns ckd_rise_delay_ns ckd_fall_delay_ns break_lead_ns break_ns
print ckc_rise_ns ckc_fall_ns ckd_rise_ns ckd_fall_ns ckm_rise_ns
.endc
.end
