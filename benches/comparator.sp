moodsm comparator bench: input offset and decision time for a 1 mV input, three quantizers on their own ladders
.param period={1/fclk}
.param fullscale={vrefp-vrefn}
.param edge={period/4}
.csparam period={period}
.csparam edge={edge}
.csparam half_vdd={vdd/2}
.csparam fullscale={fullscale}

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

* QUANTIZER
* The quantizer of the modulator with its own clkgen, ladder and logic inputs, except that every
* comparator gets its own differential input, so that each threshold can be found on its own. The
* input is the nominal threshold plus v(dJ) plus the step wave. 1.5 kOhm a side is about the peak
* of int2's closed-loop output impedance (near 100 MHz), and 40 fF is the modulator's x2p wire.
.model dwa_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n)
.subckt flash vdd vss vrefp vrefn clock_source d0 d1 d2 d3 d4 d5 d6 wave clk t0 t1 t2 t3 t4 t5 t6
+ q0 q1 q2 q3 q4 q5 q6
rclock clock_source clk 50
xclock clk ckc ckd ckm vdd vss clkgen
xladder vrefp vrefn t0 t1 t2 t3 t4 t5 t6 vss ladder
cw_ckc ckc vss 30f
cw_vcm t3 vss 20f

b0p s0p 0 v={vincm} + ({-3*fullscale/14} + v(d0) + v(wave))/2
b0n s0n 0 v={vincm} - ({-3*fullscale/14} + v(d0) + v(wave))/2
b1p s1p 0 v={vincm} + ({-2*fullscale/14} + v(d1) + v(wave))/2
b1n s1n 0 v={vincm} - ({-2*fullscale/14} + v(d1) + v(wave))/2
b2p s2p 0 v={vincm} + ({-1*fullscale/14} + v(d2) + v(wave))/2
b2n s2n 0 v={vincm} - ({-1*fullscale/14} + v(d2) + v(wave))/2
b3p s3p 0 v={vincm} + (v(d3) + v(wave))/2
b3n s3n 0 v={vincm} - (v(d3) + v(wave))/2
b4p s4p 0 v={vincm} + ({1*fullscale/14} + v(d4) + v(wave))/2
b4n s4n 0 v={vincm} - ({1*fullscale/14} + v(d4) + v(wave))/2
b5p s5p 0 v={vincm} + ({2*fullscale/14} + v(d5) + v(wave))/2
b5n s5n 0 v={vincm} - ({2*fullscale/14} + v(d5) + v(wave))/2
b6p s6p 0 v={vincm} + ({3*fullscale/14} + v(d6) + v(wave))/2
b6n s6n 0 v={vincm} - ({3*fullscale/14} + v(d6) + v(wave))/2
r0p s0p x0p 1.5k
r0n s0n x0n 1.5k
r1p s1p x1p 1.5k
r1n s1n x1n 1.5k
r2p s2p x2p 1.5k
r2n s2n x2n 1.5k
r3p s3p x3p 1.5k
r3n s3n x3n 1.5k
r4p s4p x4p 1.5k
r4n s4n x4n 1.5k
r5p s5p x5p 1.5k
r5n s5n x5n 1.5k
r6p s6p x6p 1.5k
r6n s6n x6n 1.5k
c0p x0p vss 40f
c0n x0n vss 40f
c1p x1p vss 40f
c1n x1n vss 40f
c2p x2p vss 40f
c2n x2n vss 40f
c3p x3p vss 40f
c3n x3n vss 40f
c4p x4p vss 40f
c4n x4n vss 40f
c5p x5p vss 40f
c5n x5n vss 40f
c6p x6p vss 40f
c6n x6n vss 40f

xcomp0 x0p x0n t0 t6 ckc q0 vdd vss comparator
xcomp1 x1p x1n t1 t5 ckc q1 vdd vss comparator
xcomp2 x2p x2n t2 t4 ckc q2 vdd vss comparator
xcomp3 x3p x3n t3 t3 ckc q3 vdd vss comparator
xcomp4 x4p x4n t4 t2 ckc q4 vdd vss comparator
xcomp5 x5p x5n t5 t1 ckc q5 vdd vss comparator
xcomp6 x6p x6n t6 t0 ckc q6 vdd vss comparator

aload [q6 q5 q4 q3 q2 q1 q0 ckd] [dq6 dq5 dq4 dq3 dq2 dq1 dq0 dckd] dwa_in
.ends flash

* INPUT SETTINGS
* dSJ sets the input of comparator J of set S against its nominal threshold. The wave is -20, +1,
* +20 and -1 mV on the four decisions of the timing run, changed at the falling edges.
vd00 d00 0 0
vd01 d01 0 0
vd02 d02 0 0
vd03 d03 0 0
vd04 d04 0 0
vd05 d05 0 0
vd06 d06 0 0
vd10 d10 0 0
vd11 d11 0 0
vd12 d12 0 0
vd13 d13 0 0
vd14 d14 0 0
vd15 d15 0 0
vd16 d16 0 0
vd20 d20 0 0
vd21 d21 0 0
vd22 d22 0 0
vd23 d23 0 0
vd24 d24 0 0
vd25 d25 0 0
vd26 d26 0 0
vwave wave_shape 0 pwl(0 -20m {edge+period/2} -20m {edge+period/2+0.1n} 1m
+ {edge+1.5*period} 1m {edge+1.5*period+0.1n} 20m {edge+2.5*period} 20m {edge+2.5*period+0.1n} -1m)
venable enable 0 0
bwave wave 0 v=v(enable)*v(wave_shape)

* THREE QUANTIZERS
xflash0 vdd vss vrefp vrefn clock_source d00 d01 d02 d03 d04 d05 d06 wave clk0
+ t00 t01 t02 t03 t04 t05 t06 q00 q01 q02 q03 q04 q05 q06 flash
xflash1 vdd vss vrefp vrefn clock_source d10 d11 d12 d13 d14 d15 d16 wave clk1
+ t10 t11 t12 t13 t14 t15 t16 q10 q11 q12 q13 q14 q15 q16 flash
xflash2 vdd vss vrefp vrefn clock_source d20 d21 d22 d23 d24 d25 d26 wave clk2
+ t20 t21 t22 t23 t24 t25 t26 q20 q21 q22 q23 q24 q25 q26 flash

.control
set num_threads=1

* LOOP VECTORS
* Every vector that outlives one analysis is made here, in the constants plot, because
* "destroy all" removes the others.
let sets = 3
let count = 7*sets
let window = 0.06
let steps = 9
let shift_window = 0.006
let shift_steps = 6
let reference = 0*vector(count)
let nominal = 0*vector(count)
let low = 0*vector(count) - window
let high = 0*vector(count) + window
let mid = 0*vector(count)
let threshold = 0*vector(count)
let offset = 0*vector(count)
let tested = 0*vector(sets)
let shared = 0*vector(sets)
let shared_low = 0*vector(sets)
let shared_high = 0*vector(sets)
let s = 0
let j = 0
let k = 0
let other = 0
let value = 0
let level = 0
let step = 0
let iteration = 0
let shift_worst = 0
let missed = 0
let decision = 0
let at = 0
let index = 0
let change = 0
let change_end = 0
let change2 = 0
let change2_end = 0
let change3 = 0
let change3_end = 0
let rise_worst = 0
let fall_worst = 0
let edge_up = 0
let edge_down = 0
let q_rise = 0
let q_fall = 0
let stop_bisect = edge + 1.5*period - 1n
let stop_timing = edge + 3.5*period - 1n
let rise_start = edge + 0.75*period
let rise_end = edge + 1.5*period
let fall_start = edge + 2.75*period
save v(q00) v(q01) v(q02) v(q03) v(q04) v(q05) v(q06)
save v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)
save v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26)
save v(clk0) v(clk1) v(clk2)
save v(t00) v(t01) v(t02) v(t03) v(t04) v(t05) v(t06)
save v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
save v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26)

* REFERENCE STEPS
* Each comparator's offset is taken against the tap difference that it is given at DC.
op
let s = 0
while s < sets
  let j = 0
  while j < 7
    let k = 7*s + j
    let other = 6 - j
    let reference[k] = v(t$&s$&j) - v(t$&s$&other)
    let nominal[k] = (j - 3)*fullscale/14
    let j = j + 1
  end
  let s = s + 1
end
destroy all

* OFFSET BISECTION
* Every comparator is bisected at once on its own input. Two decisions a run, and the second one
* is read, so every comparator has been through one decision and reset with the same input first.
let iteration = 0
while iteration < steps
  let s = 0
  while s < sets
    let j = 0
    while j < 7
      let k = 7*s + j
      let mid[k] = (low[k] + high[k])/2
      let value = mid[k]
      alter vd$&s$&j dc = $&value
      let j = j + 1
    end
    let s = s + 1
  end
  tran 50p $&stop_bisect 0 100p
  let s = 0
  while s < sets
    let j = 0
    while j < 7
      let k = 7*s + j
      let level = v(q$&s$&j)[length(time) - 1]
      if level > 0.2*half_vdd and level < 1.8*half_vdd
        echo "comparator: comparator $&j of set $&s left q at $&level V, so no figure is printed"
        quit 1
      end
      if level > half_vdd
        let high[k] = mid[k]
      else
        let low[k] = mid[k]
      end
      let j = j + 1
    end
    let s = s + 1
  end
  destroy all
  let iteration = iteration + 1
end
let threshold = (low + high)/2
let step = 2*window/2^steps
if vecmax(high) > window - step or vecmin(low) < step - window
  echo "comparator: a threshold lies outside the +-60 mV search window, so no figure is printed"
  quit 1
end

* OFFSET
let offset = 1000*(nominal + threshold - reference)
let k = 0
while k < count
  let value = offset[k]
  let step = 1000*reference[k]
  echo "offset of comparator $&k at a $&step mV step: $&value mV"
  let k = k + 1
end
let offset_mean = mean(offset)
let offset_rms = sqrt(mean(offset*offset))
let offset_max = vecmax(abs(offset))
echo "offset_mean_mv = $&offset_mean"
echo "offset_rms_mv = $&offset_rms"
echo "offset_max_mv = $&offset_max"

* THRESHOLDS IN A THERMOMETER PATTERN
* A threshold moves by a few mV with the decisions of the comparators that share its taps, so the
* 1 mV input is set against a threshold found with every comparator of the set on one input, as
* in the modulator. Set 0 tests comparator 6, set 1 comparator 3 and set 2 comparator 0.
let s = 0
while s < sets
  let tested[s] = 6 - 3*s
  let k = 7*s + tested[s]
  let shared_low[s] = nominal[k] + threshold[k] - shift_window
  let shared_high[s] = nominal[k] + threshold[k] + shift_window
  let s = s + 1
end
let iteration = 0
while iteration < shift_steps
  let s = 0
  while s < sets
    let shared[s] = (shared_low[s] + shared_high[s])/2
    let j = 0
    while j < 7
      let k = 7*s + j
      let value = shared[s] - nominal[k]
      alter vd$&s$&j dc = $&value
      let j = j + 1
    end
    let s = s + 1
  end
  tran 50p $&stop_bisect 0 100p
  let s = 0
  while s < sets
    let j = tested[s]
    let level = v(q$&s$&j)[length(time) - 1]
    if level > 0.2*half_vdd and level < 1.8*half_vdd
      echo "comparator: comparator $&j of set $&s left q at $&level V, so no figure is printed"
      quit 1
    end
    if level > half_vdd
      let shared_high[s] = shared[s]
    else
      let shared_low[s] = shared[s]
    end
    let s = s + 1
  end
  destroy all
  let iteration = iteration + 1
end
let step = 2*shift_window/2^shift_steps
let s = 0
while s < sets
  let k = 7*s + tested[s]
  let shared[s] = (shared_low[s] + shared_high[s])/2
  let value = 1000*(shared[s] - nominal[k] - threshold[k])
  if abs(value) > 1000*(shift_window - step)
    echo "comparator: a threshold moved by more than 6 mV in the thermometer pattern, so no figure is printed"
    quit 1
  end
  if abs(value) > abs(shift_worst)
    let shift_worst = value
  end
  let s = s + 1
end
echo "pattern_shift_mv = $&shift_worst"

* DECISION TIME
* The wave takes each set's input to -20, +1, +20 and -1 mV about the tested threshold. The times
* run from clk at its half swing, at the pin of each clkgen, to q at half of vdd. A decision that
* has not reached q by the falling edge is counted as missed.
let s = 0
while s < sets
  let j = 0
  while j < 7
    let k = 7*s + j
    let value = shared[s] - nominal[k]
    alter vd$&s$&j dc = $&value
    let j = j + 1
  end
  let s = s + 1
end
alter venable dc = 1
tran 50p $&stop_timing 0 100p

let late_rise = (time gt rise_start)*(time lt rise_end)
let late_fall = time gt fall_start
let s = 0
while s < sets
  let j = tested[s]
  let up = v(clk$&s) gt half_vdd
  let edge_up = vecmin(time*late_rise*up + (1 - late_rise*up))
  let edge_down = vecmin(time*late_fall*up + (1 - late_fall*up))
  let risen = late_rise*(v(q$&s$&j) gt half_vdd)
  let fallen = late_fall*(v(q$&s$&j) lt half_vdd)
  let q_rise = vecmin(time*risen + (1 - risen))
  let q_fall = vecmin(time*fallen + (1 - fallen))
  if q_rise > rise_end
    echo "comparator: comparator $&j of set $&s missed a +1 mV decision"
    let missed = missed + 1
  else
    let rise_worst = max(rise_worst, 1e9*(q_rise - edge_up))
  end
  if q_fall > 0.5
    echo "comparator: comparator $&j of set $&s missed a -1 mV decision"
    let missed = missed + 1
  else
    let fall_worst = max(fall_worst, 1e9*(q_fall - edge_down))
  end
  let s = s + 1
end
destroy all

* FIRM DECISIONS
* Every comparator is stepped -20, +20, -20 and +20 mV about its own threshold, and q must follow
* each step before the falling edge. A latch that resolves but cannot set its SR latch shows here.
let s = 0
while s < sets
  let j = 0
  while j < 7
    let k = 7*s + j
    let value = threshold[k]
    alter vd$&s$&j dc = $&value
    let j = j + 1
  end
  let s = s + 1
end
let change = edge + 0.5*period
let change_end = change + 0.1n
let change2 = change + period
let change2_end = change2 + 0.1n
let change3 = change2 + period
let change3_end = change3 + 0.1n
alter @vwave[pwl] = [ 0 -0.02 $&change -0.02 $&change_end 0.02 $&change2 0.02 $&change2_end -0.02 $&change3 -0.02 $&change3_end 0.02 ]
tran 50p $&stop_timing 0 100p

let decision = 0
while decision < 4
  let at = edge + (decision + 0.5)*period - 2n
  let index = length(time) - mean(time ge at)*length(time)
  let s = 0
  while s < sets
    let j = 0
    while j < 7
      let level = v(q$&s$&j)[index]
      if (decision = 1 or decision = 3) and level < half_vdd
        echo "comparator: comparator $&j of set $&s missed +20 mV decision $&decision"
        let missed = missed + 1
      end
      if (decision = 0 or decision = 2) and level > half_vdd
        echo "comparator: comparator $&j of set $&s missed -20 mV decision $&decision"
        let missed = missed + 1
      end
      let j = j + 1
    end
    let s = s + 1
  end
  let decision = decision + 1
end
echo "missed_decisions = $&missed"
if missed > 0
  echo "comparator: a decision did not reach q, so no decision time is printed"
else
  let decision_worst = max(rise_worst, fall_worst)
  echo "decision_up_ns = $&rise_worst"
  echo "decision_down_ns = $&fall_worst"
  echo "decision_ns = $&decision_worst"
end
.endc
.end
