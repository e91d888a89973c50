* moodsm: second-order continuous-time delta-sigma modulator, 3-bit, 16 MHz

.subckt moodsm vdd vss vrefp vrefn inp inn clk rst_n dout2 dout1 dout0

* BIAS AND REFERENCES
xbias ib1 ib2 vdd vss bias
xladder vrefp vrefn t0 t1 t2 vcm t4 t5 t6 vss ladder

* FIRST INTEGRATOR
xint1 inp inn d1p0 d1p1 d1p2 d1p3 d1p4 d1p5 d1p6
+ d1n0 d1n1 d1n2 d1n3 d1n4 d1n5 d1n6
+ x1p x1n x1p x1n cm1 cm1 vcm ib1 vdd vss int1

* SECOND INTEGRATOR
xint2 x1p x1n d2p0 d2p1 d2p2 d2p3 d2p4 d2p5 d2p6
+ d2n0 d2n1 d2n2 d2n3 d2n4 d2n5 d2n6
+ x2p x2n x2p x2n cm2 cm2 vcm ib2 vdd vss int2

* QUANTIZER
* comparator j trips at (j-3)/14 V, so the code is the count of ones
xcomp0 x2p x2n t0 t6 ckc q0 vdd vss comparator
xcomp1 x2p x2n t1 t5 ckc q1 vdd vss comparator
xcomp2 x2p x2n t2 t4 ckc q2 vdd vss comparator
xcomp3 x2p x2n vcm vcm ckc q3 vdd vss comparator
xcomp4 x2p x2n t4 t2 ckc q4 vdd vss comparator
xcomp5 x2p x2n t5 t1 ckc q5 vdd vss comparator
xcomp6 x2p x2n t6 t0 ckc q6 vdd vss comparator

* CLOCK
xclock clk ckc ckd ckm vdd vss clkgen

* ROTATION LOGIC
* Thresholds and output levels follow the vdd parameter of the corner. The logic and the DAC units
* share the DAC clock ckd: the units' flip-flops take the selects on its falling edge, as the
* logic takes the pointer and dout. The select bridges' rise time is the bench's sel_rise, so that
* a bench can delay the selects' rising edges.
.model dwa_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n)
.model dwa_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=0.1n t_fall=0.1n)
.model dwa_sel dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise={sel_rise} t_fall=0.1n)
.model dwa_core d_cosim(simulation="$ROOT/build/vl/dwa.so" delay=0.1n)

* inputs, in the order of the RTL input vector {rst_n, clk, therm[6:0]}
adwa_in [rst_n ckd q6 q5 q4 q3 q2 q1 q0]
+ [dwa_rst_n dwa_clk dwa_t6 dwa_t5 dwa_t4 dwa_t3 dwa_t2 dwa_t1 dwa_t0] dwa_in

* logic, output vector {dout[2:0], sel2[6:0], sel1[6:0]} most significant bit first
adwa [dwa_rst_n dwa_clk dwa_t6 dwa_t5 dwa_t4 dwa_t3 dwa_t2 dwa_t1 dwa_t0]
+ [dwa_d2 dwa_d1 dwa_d0
+ dwa_s2_6 dwa_s2_5 dwa_s2_4 dwa_s2_3 dwa_s2_2 dwa_s2_1 dwa_s2_0
+ dwa_s1_6 dwa_s1_5 dwa_s1_4 dwa_s1_3 dwa_s1_2 dwa_s1_1 dwa_s1_0] dwa_core

* outputs
adwa_out [dwa_d2 dwa_d1 dwa_d0] [dout2 dout1 dout0] dwa_out
adwa_sel [dwa_s2_6 dwa_s2_5 dwa_s2_4 dwa_s2_3 dwa_s2_2 dwa_s2_1 dwa_s2_0
+ dwa_s1_6 dwa_s1_5 dwa_s1_4 dwa_s1_3 dwa_s1_2 dwa_s1_1 dwa_s1_0]
+ [sel2_6 sel2_5 sel2_4 sel2_3 sel2_2 sel2_1 sel2_0
+ sel1_6 sel1_5 sel1_4 sel1_3 sel1_2 sel1_1 sel1_0] dwa_sel

* DAC1 SWITCHES (rotated)
xdac1_0 sel1_0 ckd ckm d1p0 d1n0 vrefp vrefn vdd vss dacsw
xdac1_1 sel1_1 ckd ckm d1p1 d1n1 vrefp vrefn vdd vss dacsw
xdac1_2 sel1_2 ckd ckm d1p2 d1n2 vrefp vrefn vdd vss dacsw
xdac1_3 sel1_3 ckd ckm d1p3 d1n3 vrefp vrefn vdd vss dacsw
xdac1_4 sel1_4 ckd ckm d1p4 d1n4 vrefp vrefn vdd vss dacsw
xdac1_5 sel1_5 ckd ckm d1p5 d1n5 vrefp vrefn vdd vss dacsw
xdac1_6 sel1_6 ckd ckm d1p6 d1n6 vrefp vrefn vdd vss dacsw

* DAC2 SWITCHES (thermometer)
xdac2_0 sel2_0 ckd ckm d2p0 d2n0 vrefp vrefn vdd vss dacsw
xdac2_1 sel2_1 ckd ckm d2p1 d2n1 vrefp vrefn vdd vss dacsw
xdac2_2 sel2_2 ckd ckm d2p2 d2n2 vrefp vrefn vdd vss dacsw
xdac2_3 sel2_3 ckd ckm d2p3 d2n3 vrefp vrefn vdd vss dacsw
xdac2_4 sel2_4 ckd ckm d2p4 d2n4 vrefp vrefn vdd vss dacsw
xdac2_5 sel2_5 ckd ckm d2p5 d2n5 vrefp vrefn vdd vss dacsw
xdac2_6 sel2_6 ckd ckm d2p6 d2n6 vrefp vrefn vdd vss dacsw

* WIRE LOADS
* estimates for the long runs between blocks
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f
cw_x2p x2p vss 40f
cw_x2n x2n vss 40f
cw_ckc ckc vss 30f
cw_ckd ckd vss 50f
cw_ckm ckm vss 50f
cw_vcm vcm vss 20f

.ends moodsm
