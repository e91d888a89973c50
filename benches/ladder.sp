moodsm ladder bench: tap errors against vcm +- n/28 V with the clocked comparators on the taps
.param period={1/fclk}
.param edge={period/4}
.param fullscale={vrefp-vrefn}
.param decisions=16
.csparam period={period}
.csparam edge={edge}
.csparam half_vdd={vdd/2}
.csparam fullscale={fullscale}
.csparam middle={(vrefp+vrefn)/2}
.csparam decisions={decisions}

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

* INPUT
* A 3 MHz sine over the quantizer's full scale (0.25 V differential peak) walks the decisions through
* every code over 16 cycles. 1.5 kOhm a side is about the peak of int2's closed-loop output impedance.
vinp inp_source 0 sin({vincm} {fullscale/8} {3*fclk/16})
vinn inn_source 0 sin({vincm} {-fullscale/8} {3*fclk/16})
rinp inp_source x2p 1.5k
rinn inn_source x2n 1.5k

* LADDER AND QUANTIZER
xladder vrefp vrefn t0 t1 t2 t3 t4 t5 t6 vss ladder
xcomp0 x2p x2n t0 t6 ckc q0 vdd vss comparator
xcomp1 x2p x2n t1 t5 ckc q1 vdd vss comparator
xcomp2 x2p x2n t2 t4 ckc q2 vdd vss comparator
xcomp3 x2p x2n t3 t3 ckc q3 vdd vss comparator
xcomp4 x2p x2n t4 t2 ckc q4 vdd vss comparator
xcomp5 x2p x2n t5 t1 ckc q5 vdd vss comparator
xcomp6 x2p x2n t6 t0 ckc q6 vdd vss comparator
.model dwa_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n)
aload [q6 q5 q4 q3 q2 q1 q0 ckd] [dq6 dq5 dq4 dq3 dq2 dq1 dq0 dckd] dwa_in

* WIRE LOADS
* as in the modulator netlist
cw_x2p x2p vss 40f
cw_x2n x2n vss 40f
cw_ckc ckc vss 30f
cw_vcm t3 vss 20f

.control
set num_threads=1
let tap = 0
let other = 0
let n = 0
let at = 0
let index = 0
let error = 0
let static_worst = 0
let error_worst = 0
let threshold_worst = 0
let worst = 0*vector(7)
let errors = 0*vector(7)
let stop = edge + (decisions + 2.5)*period
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(ckc)

* STATIC ERROR
op
let tap = 0
while tap < 7
  let error = 1000*(v(t$&tap) - middle - (tap - 3)*fullscale/28)
  if abs(error) > abs(static_worst)
    let static_worst = error
  end
  let tap = tap + 1
end
destroy all

* ERROR AT EACH DECISION
* Every tap is read at ckc's half swing on the rising edge, after two cycles of settling.
tran 50p $&stop 0 100p
meas tran ckc_rise when v(ckc)=$&half_vdd rise=1
let delay = ckc_rise - edge
let n = 2
while n < decisions + 2
  let at = edge + n*period + delay
  let index = length(time) - mean(time ge at)*length(time)
  let tap = 0
  while tap < 7
    let errors[tap] = 1000*(v(t$&tap)[index] - middle - (tap - 3)*fullscale/28)
    if abs(errors[tap]) > abs(worst[tap])
      let worst[tap] = errors[tap]
    end
    let tap = tap + 1
  end
  let tap = 0
  while tap < 7
    let other = 6 - tap
    let error = errors[tap] - errors[other]
    if abs(error) > abs(threshold_worst)
      let threshold_worst = error
    end
    let tap = tap + 1
  end
  let n = n + 1
end

let tap = 0
while tap < 7
  if abs(worst[tap]) > abs(error_worst)
    let error_worst = worst[tap]
  end
  let tap = tap + 1
end
let tap0_err_mv = worst[0]
let tap1_err_mv = worst[1]
let tap2_err_mv = worst[2]
let tap3_err_mv = worst[3]
let tap4_err_mv = worst[4]
let tap5_err_mv = worst[5]
let tap6_err_mv = worst[6]
print tap0_err_mv tap1_err_mv tap2_err_mv tap3_err_mv tap4_err_mv tap5_err_mv tap6_err_mv
echo "static_err_mv = $&static_worst"
echo "tap_err_mv = $&error_worst"
echo "threshold_err_mv = $&threshold_worst"
.endc
.end
