moodsm startup bench: bias generator from a supply ramp of ramp_us, loaded by both op-amps
.param stop_time={(ramp_us+50)*1e-6}
.param max_step={ramp_us*2e-9+10e-9}
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.csparam vdd_final={vdd}
.csparam ramp_end={ramp_us*1e-6}

* SUPPLY AND REFERENCES
* the references come from the board and are up before vdd
vsupply vdd_source 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rsupply vdd_source vdd 0.5
vground vss 0 0
vrefp_source vrefp 0 {vrefp}
vrefn_source vrefn 0 {vrefn}
rcm_p vrefp vcm 10k
rcm_n vcm vrefn 10k

* BIAS AND LOADS
* Both integrators have their inputs and DAC pins at vcm and their loops closed as in the
* modulator, so each op-amp tail sits where it does in normal operation. The meters carry the
* bias currents.
xbias ib1_out ib2_out vdd vss bias
vmeter1 ib1 ib1_out dc 0
vmeter2 ib2 ib2_out dc 0
xint1 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ out1p out1n out1p out1n cm1 cm1 vcm ib1 vdd vss int1
xint2 out1p out1n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ out2p out2n out2p out2n cm2 cm2 vcm ib2 vdd vss int2
cload2p out2p vss 0.1p
cload2n out2n vss 0.1p

* TAIL MARGINS
* same replica pair as the integrator rig, read at the end of the run
egate1 gate1 0 ib1 0 1
egate2 gate2 0 ib2 0 1
.subckt tail_edge gate tail edge vdd
etail ref 0 tail 0 1
vsense ref drain 0
xmref drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1
xmedge edge gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1
bload edge 0 i=-0.9*i(vsense)
.ends tail_edge
xedge1 gate1 xint1.x1.tail edge1 vdd tail_edge
xedge2 gate2 xint2.x1.tail edge2 vdd tail_edge
xedgec1 gate1 xint1.x1.ctail edgec1 vdd tail_edge
xedgec2 gate2 xint2.x1.ctail edgec2 vdd tail_edge

.control
set num_threads=1
save v(vdd) i(vmeter1) i(vmeter2) v(edge1) v(edge2) v(edgec1) v(edgec2) v(xint1.x1.tail) v(xint2.x1.tail)
+ v(xint1.x1.ctail) v(xint2.x1.ctail) v(out1p) v(out1n) v(out2p) v(out2n)
tran $&max_step $&stop_time 0 $&max_step

* SETTLING
* The last time a bias current is outside 5 % of its final value, counted from vdd at 90 %
meas tran t90 when v(vdd)=$&vdd_final*0.9 cross=1
let ib1 = i(vmeter1)
let ib2 = i(vmeter2)
let n = length(time) - 1
let ib1_final = ib1[n]
let ib2_final = ib2[n]
let ib1_ua = ib1_final*1e6
let ib2_ua = ib2_final*1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
* A bias that never starts is given the whole span simulated after the ramp, so it fails the row.
if ib1_final < 5e-6 or ib2_final < 5e-6
  echo "startup: the bias never started, a current ends under half of its 10 uA design value"
  let settle = ($&stop_time - $&ramp_end)*1e6
else
  let outside1 = abs(ib1 - ib1_final) gt 0.05*ib1_final
  let outside2 = abs(ib2 - ib2_final) gt 0.05*ib2_final
  let last1 = vecmax(time*outside1)
  let last2 = vecmax(time*outside2)
  let settle = (max(last1, last2) - t90)*1e6
  if settle < 0
    let settle = 0
  end
end
echo "settle_us = $&settle"

* TAIL MARGINS
let margin1 = v(edge1)[n] - v(xint1.x1.tail)[n]
let margin2 = v(edge2)[n] - v(xint2.x1.tail)[n]
let marginc1 = v(edgec1)[n] - v(xint1.x1.ctail)[n]
let marginc2 = v(edgec2)[n] - v(xint2.x1.ctail)[n]
echo "tail1_margin_v = $&margin1"
echo "tail2_margin_v = $&margin2"
echo "cmtail1_margin_v = $&marginc1"
echo "cmtail2_margin_v = $&marginc2"
let out1_cm = v(out1p)[n]
let out2_cm = v(out2p)[n]
let out1_mv = 1000*(v(out1p)[n] - v(out1n)[n])
let out2_mv = 1000*(v(out2p)[n] - v(out2n)[n])
echo "out1_cm_v = $&out1_cm"
echo "out2_cm_v = $&out2_cm"
echo "out1_mv = $&out1_mv"
echo "out2_mv = $&out2_mv"
.endc
.end
