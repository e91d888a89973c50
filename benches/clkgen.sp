moodsm clkgen bench: delays and edge times of ckc and ckl from clk, with the modulator's loads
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
xclock clk ckc ckl vdd vss clkgen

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

* CKL LOAD
* ckl drives only the logic's input bridge, as in the modulator
.model dwa_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n)
aload [q6 q5 q4 q3 q2 q1 q0 ckl] [dq6 dq5 dq4 dq3 dq2 dq1 dq0 dckl] dwa_in

.control
set num_threads=1
let stop = edge + 2.75*period
save v(clk) v(ckc) v(ckl)
tran 20p $&stop 0 50p

* DELAYS
* the second clock period, from clk at half swing to each phase at half swing
meas tran clk_up when v(clk)=$&half rise=2
meas tran clk_down when v(clk)=$&half fall=2
meas tran ckc_up when v(ckc)=$&half rise=2
meas tran ckc_down when v(ckc)=$&half fall=2
meas tran ckl_up when v(ckl)=$&half rise=2
meas tran ckl_down when v(ckl)=$&half fall=2
let ckc_rise_delay_ns = 1e9*(ckc_up - clk_up)
let ckc_fall_delay_ns = 1e9*(ckc_down - clk_down)
let ckl_rise_delay_ns = 1e9*(ckl_up - clk_up)
let ckl_fall_delay_ns = 1e9*(ckl_down - clk_down)

* EDGES
* 10 to 90 % of vdd
meas tran ckc_rise_start when v(ckc)=$&low rise=2
meas tran ckc_rise_end when v(ckc)=$&high rise=2
meas tran ckc_fall_start when v(ckc)=$&high fall=2
meas tran ckc_fall_end when v(ckc)=$&low fall=2
meas tran ckl_rise_start when v(ckl)=$&low rise=2
meas tran ckl_rise_end when v(ckl)=$&high rise=2
meas tran ckl_fall_start when v(ckl)=$&high fall=2
meas tran ckl_fall_end when v(ckl)=$&low fall=2
let ckc_rise_ns = 1e9*(ckc_rise_end - ckc_rise_start)
let ckc_fall_ns = 1e9*(ckc_fall_end - ckc_fall_start)
let ckl_rise_ns = 1e9*(ckl_rise_end - ckl_rise_start)
let ckl_fall_ns = 1e9*(ckl_fall_end - ckl_fall_start)
print ckc_rise_delay_ns ckc_fall_delay_ns ckl_rise_delay_ns ckl_fall_delay_ns
print ckc_rise_ns ckc_fall_ns ckl_rise_ns ckl_fall_ns
.endc
.end
