* integrator rig: bias, int1 loaded by int2, int2 loaded by the quantizer, static DACs and DC servos
* params set by the deck: dm1v dm1i cm1v cm1i dm2v dm2i cm2v cm2i (loop probe amplitudes)

* STATIC CODE
* Code 4 on both DACs (units 0 to 3 high). The int1 input balances DAC1 at +1/7 of full scale, and a
* series source in the int1-to-int2 path balances DAC2 at R2/Ru2 of full scale, so both op-amp outputs
* sit near zero without leaving the cells' ports.
.param fullscale={vrefp-vrefn}
.param balance1={fullscale/7}
.param balance2={fullscale*17.2/359.9}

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

* REFERENCE TAPS
xladder vrefp vrefn t0 t1 t2 vcm t4 t5 t6 vss ladder

* BIAS
xbias ib1 ib2 vdd vss bias

* INPUT
* vin_ac is the .noise input source; the servo term keeps int1 at zero
vin_ac in_ac 0 dc 0 ac 0
binp inp_source 0 v={vincm} + ({balance1} - v(servo1))/2 + v(in_ac)/2
binn inn_source 0 v={vincm} - ({balance1} - v(servo1))/2 - v(in_ac)/2
rinp inp_source inp 25
rinn inn_source inn 25

* FIRST INTEGRATOR
xint1 inp inn d1p0 d1p1 d1p2 d1p3 d1p4 d1p5 d1p6 d1n0 d1n1 d1n2 d1n3 d1n4 d1n5 d1n6
+ x1p x1n fb1p fb1n sense1 cmfb1 vcm ib1 vdd vss int1
vdm1p fb1p x1p dc 0 ac {dm1v/2}
vdm1n fb1n x1n dc 0 ac {dm1v/2} 180
idm1p 0 fb1p dc 0 ac {dm1i/2}
idm1n 0 fb1n dc 0 ac {dm1i/2} 180
vcm1 cmfb1 sense1 dc 0 ac {cm1v}
icm1 0 cmfb1 dc 0 ac {cm1i}

* SECOND INTEGRATOR
bin2p in2p x1p v=({balance2} - v(servo2))/2
bin2n x1n in2n v=({balance2} - v(servo2))/2
xint2 in2p in2n d2p0 d2p1 d2p2 d2p3 d2p4 d2p5 d2p6 d2n0 d2n1 d2n2 d2n3 d2n4 d2n5 d2n6
+ x2p x2n fb2p fb2n sense2 cmfb2 vcm ib2 vdd vss int2
vdm2p fb2p x2p dc 0 ac {dm2v/2}
vdm2n fb2n x2n dc 0 ac {dm2v/2} 180
idm2p 0 fb2p dc 0 ac {dm2i/2}
idm2n 0 fb2n dc 0 ac {dm2i/2} 180
vcm2 cmfb2 sense2 dc 0 ac {cm2v}
icm2 0 cmfb2 dc 0 ac {cm2i}

* WIRE LOADS
* same estimates as the modulator netlist
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f
cw_x2p x2p vss 40f
cw_x2n x2n vss 40f

* STATIC DAC SWITCHES
* ckd is held high, so each unit's master latch follows its sel, and 1 kOhm resistors hold the
* slave latches in the same state. A latch's DC solution is either state or neither, and in the
* state asked for the resistors carry no current.
vsel_high sel_high 0 {vdd}
vdd_static vdd_static 0 {vdd}
vsel_low sel_low 0 0
vckd_static ckd 0 {vdd}
vckm_static ckm 0 {vdd}
xdac1_0 sel_high ckd ckm d1p0 d1n0 vrefp vrefn vdd vss dacsw
xdac1_1 sel_high ckd ckm d1p1 d1n1 vrefp vrefn vdd vss dacsw
xdac1_2 sel_high ckd ckm d1p2 d1n2 vrefp vrefn vdd vss dacsw
xdac1_3 sel_high ckd ckm d1p3 d1n3 vrefp vrefn vdd vss dacsw
xdac1_4 sel_low ckd ckm d1p4 d1n4 vrefp vrefn vdd vss dacsw
xdac1_5 sel_low ckd ckm d1p5 d1n5 vrefp vrefn vdd vss dacsw
xdac1_6 sel_low ckd ckm d1p6 d1n6 vrefp vrefn vdd vss dacsw
xdac2_0 sel_high ckd ckm d2p0 d2n0 vrefp vrefn vdd vss dacsw
xdac2_1 sel_high ckd ckm d2p1 d2n1 vrefp vrefn vdd vss dacsw
xdac2_2 sel_high ckd ckm d2p2 d2n2 vrefp vrefn vdd vss dacsw
xdac2_3 sel_high ckd ckm d2p3 d2n3 vrefp vrefn vdd vss dacsw
xdac2_4 sel_low ckd ckm d2p4 d2n4 vrefp vrefn vdd vss dacsw
xdac2_5 sel_low ckd ckm d2p5 d2n5 vrefp vrefn vdd vss dacsw
xdac2_6 sel_low ckd ckm d2p6 d2n6 vrefp vrefn vdd vss dacsw
rhold_xdac1_0_q xdac1_0.q vdd_static 1k noisy=0
rhold_xdac1_0_qb xdac1_0.qb vss 1k noisy=0
rhold_xdac1_1_q xdac1_1.q vdd_static 1k noisy=0
rhold_xdac1_1_qb xdac1_1.qb vss 1k noisy=0
rhold_xdac1_2_q xdac1_2.q vdd_static 1k noisy=0
rhold_xdac1_2_qb xdac1_2.qb vss 1k noisy=0
rhold_xdac1_3_q xdac1_3.q vdd_static 1k noisy=0
rhold_xdac1_3_qb xdac1_3.qb vss 1k noisy=0
rhold_xdac1_4_q xdac1_4.q vss 1k noisy=0
rhold_xdac1_4_qb xdac1_4.qb vdd_static 1k noisy=0
rhold_xdac1_5_q xdac1_5.q vss 1k noisy=0
rhold_xdac1_5_qb xdac1_5.qb vdd_static 1k noisy=0
rhold_xdac1_6_q xdac1_6.q vss 1k noisy=0
rhold_xdac1_6_qb xdac1_6.qb vdd_static 1k noisy=0
rhold_xdac2_0_q xdac2_0.q vdd_static 1k noisy=0
rhold_xdac2_0_qb xdac2_0.qb vss 1k noisy=0
rhold_xdac2_1_q xdac2_1.q vdd_static 1k noisy=0
rhold_xdac2_1_qb xdac2_1.qb vss 1k noisy=0
rhold_xdac2_2_q xdac2_2.q vdd_static 1k noisy=0
rhold_xdac2_2_qb xdac2_2.qb vss 1k noisy=0
rhold_xdac2_3_q xdac2_3.q vdd_static 1k noisy=0
rhold_xdac2_3_qb xdac2_3.qb vss 1k noisy=0
rhold_xdac2_4_q xdac2_4.q vss 1k noisy=0
rhold_xdac2_4_qb xdac2_4.qb vdd_static 1k noisy=0
rhold_xdac2_5_q xdac2_5.q vss 1k noisy=0
rhold_xdac2_5_qb xdac2_5.qb vdd_static 1k noisy=0
rhold_xdac2_6_q xdac2_6.q vss 1k noisy=0
rhold_xdac2_6_qb xdac2_6.qb vdd_static 1k noisy=0

* QUANTIZER LOAD
* The clock is held low, so the comparators present their reset-phase input load.
vclock_low ckc 0 0
xcomp0 x2p x2n t0 t6 ckc q0 vdd vss comparator
xcomp1 x2p x2n t1 t5 ckc q1 vdd vss comparator
xcomp2 x2p x2n t2 t4 ckc q2 vdd vss comparator
xcomp3 x2p x2n vcm vcm ckc q3 vdd vss comparator
xcomp4 x2p x2n t4 t2 ckc q4 vdd vss comparator
xcomp5 x2p x2n t5 t1 ckc q5 vdd vss comparator
xcomp6 x2p x2n t6 t0 ckc q6 vdd vss comparator

* DC SERVOS
* Integral servos with a crossover far below 1 Hz. The leak resistors are noiseless and only
* give the DC solution a finite gain.
gservo1 0 servo1 x1p x1n 2e-5
cservo1 servo1 0 1
rservo1 servo1 0 1e12 noisy=0
gservo2 0 servo2 x2p x2n 2e-5
cservo2 servo2 0 1
rservo2 servo2 0 1e12 noisy=0

* TAIL MARGINS
* Two replicas of one tail unit (lvt 10/2) per tail, with the tail's gate copied onto them. The
* first sits at the tail's own Vsd; the second is loaded with 90 % of the first one's current, so
* its drain settles at the saturation edge. The margin is v(edge) - v(tail).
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
