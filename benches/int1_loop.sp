moodsm int1_loop bench: op-amp 1 loop gain with its integrator load, int1 alone
.param dm1v=0 dm1i=0

* STATIC CODE
* Code 4 on DAC1 (units 0 to 3 high), balanced by +1/7 of full scale at the input
.param fullscale={vrefp-vrefn}
.param balance1={fullscale/7}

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

* COMMON-MODE REFERENCE
* mid-point of a res_high_po pair across the references, as the ladder's centre tap
xvcm_top vrefp vcm vss sky130_fd_pr__res_high_po W=1.41 L=73.48
xvcm_bottom vcm vrefn vss sky130_fd_pr__res_high_po W=1.41 L=73.48

* BIAS
* the 10 uA that the bias cell sinks from op-amp 1
ibias ib 0 dc 10u

* INPUT
binp inp_source 0 v={vincm} + ({balance1} - v(servo1))/2
binn inn_source 0 v={vincm} - ({balance1} - v(servo1))/2
rinp inp_source inp 25
rinn inn_source inn 25

* FIRST INTEGRATOR
* DAC pins held at code 4, and sense tied to cmfb to close the common-mode loop
xint1 inp inn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ x1p x1n fb1p fb1n sense1 sense1 vcm ib vdd vss int1
vdm1p fb1p x1p dc 0 ac {dm1v/2}
vdm1n fb1n x1n dc 0 ac {dm1v/2} 180
idm1p 0 fb1p dc 0 ac {dm1i/2}
idm1n 0 fb1n dc 0 ac {dm1i/2} 180

* INT2 INPUT LOAD
* R2-sized resistors into int2's virtual grounds, which sit at the common mode
vground2 vg2 0 {vincm}
xload_p x1p vg2 vss sky130_fd_pr__res_high_po W=1.41 L=73.48
xload_n x1n vg2 vss sky130_fd_pr__res_high_po W=1.41 L=73.48
* int1-to-int2 wire, the modulator netlist's estimate
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f

* DC SERVO
* Integral servo with a crossover far below 1 Hz. The leak resistor is noiseless and only gives
* the DC solution a finite gain.
gservo1 0 servo1 x1p x1n 2e-5
cservo1 servo1 0 1
rservo1 servo1 0 1e12 noisy=0

.control
set num_threads=1

* OPERATING POINT
op
let x1_mv = 1000*(v(x1p)-v(x1n))
echo "x1_mv = $&x1_mv"
echo "x1_cm_v = $&v(x1p)"
if abs(x1_mv) > 20
  echo "int1_loop: the op-amp output is more than 20 mV off zero, so no figure is printed"
  quit 1
end

* DIFFERENTIAL LOOP
* Tian's method at fbp/fbn: a series voltage run and a shunt current run
alterparam dm1v=1
reset
ac dec 20 1 1e10
let tv = -(v(x1p)-v(x1n))/(v(fb1p)-v(fb1n))
alterparam dm1v=0
alterparam dm1i=1
reset
ac dec 20 1 1e10
let id = i(vdm1p)-i(vdm1n)
let ti = id/(1-id)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*ph(t)
meas ac ugf when tmag=1 fall=last
meas ac phu find tph when tmag=1 fall=last
let pm = phu + 180
if pm > 180
  let pm = pm - 360
end
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc
.end
