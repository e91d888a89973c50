import pathlib

import numpy as np

from moodsm import run, waves

UNITS = 7
BAND = 125e3
SETTLE_FREQUENCY = 10.0       # op-amp DC gain, far above the servo pole and below the op-amp pole
GAIN_FREQUENCY = 1e6          # op-amp gain-bandwidth on its single-pole slope, capacitors and Rz
SWING_SLOPE_FRACTION = 0.99   # an integrator's swing ends where its ramp has slowed by 1 %
SWING_REVERSE = 8e-6          # the swing runs' drive steps up at 1 us and down here, and stops at 20 us

SUPPLY = """* SUPPLY AND REFERENCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
vrefp_source vrefp_board 0 {vrefp}
rrefp vrefp_board vrefp 5
crefp vrefp 0 1n
vrefn_source vrefn_board 0 {vrefn}
rrefn vrefn_board vrefn 5
crefn vrefn 0 1n
"""

LOOP_DECK = """* moodsm block run: both integrators with static DACs, each output held by a servo
.include {header}
.include {netlist}
.param fullscale={{vrefp-vrefn}}
.param balance1={{fullscale/7}}
.param balance2={{fullscale*17.2/359.9}}

{supply}xladder vrefp vrefn t0 t1 t2 vcm t4 t5 t6 vss ladder
xbias ib1 ib2 vdd vss bias

* FIRST INTEGRATOR
* The servo moves the input until int1's output is zero. vmeter_p and vmeter_n read the current in
* Rin.
vin_ac in_ac 0 dc 0 ac 0
binp inp_source 0 v={{vincm}} + ({{balance1}} - v(servo1) + v(swing1))/2 + v(in_ac)/2
binn inn_source 0 v={{vincm}} - ({{balance1}} - v(servo1) + v(swing1))/2 - v(in_ac)/2
rinp inp_source inp_meter 25
rinn inn_source inn_meter 25
vmeter_p inp_meter inp 0
vmeter_n inn_meter inn 0
xint1 inp inn d1p0 d1p1 d1p2 d1p3 d1p4 d1p5 d1p6 d1n0 d1n1 d1n2 d1n3 d1n4 d1n5 d1n6
+ x1p x1n x1p x1n cm1 cm1 vcm ib1 vdd vss int1

* SECOND INTEGRATOR
bin2p in2p_source x1p v=({{balance2}} - v(servo2) + v(swing2))/2
bin2n x1n in2n_source v=({{balance2}} - v(servo2) + v(swing2))/2
vmeter2_p in2p_source in2p 0
vmeter2_n in2n_source in2n 0
xint2 in2p in2n d2p0 d2p1 d2p2 d2p3 d2p4 d2p5 d2p6 d2n0 d2n1 d2n2 d2n3 d2n4 d2n5 d2n6
+ x2p x2n x2p x2n cm2 cm2 vcm ib2 vdd vss int2

* WIRE LOADS
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f
cw_x2p x2p vss 40f
cw_x2n x2n vss 40f

* DAC SWITCHES
* code 4, units 0 to 3 selected; a 0 V source between each switch and its unit reads the unit's
* current. ckd is held high, so each unit's master latch follows its sel, and 1 kOhm resistors
* hold the slave latches in the same state, which the deck prints for the bench to check.
vsel_high sel_high 0 {{vdd}}
vdd_static vdd_static 0 {{vdd}}
vsel_low sel_low 0 0
vckd_static ckd 0 {{vdd}}
vckm_static ckm 0 {{vdd}}
{switches}

* QUANTIZER LOAD
* reset-phase input load, clock held low
vclock_low ckc 0 0
xcomp0 x2p x2n t0 t6 ckc q0 vdd vss comparator
xcomp1 x2p x2n t1 t5 ckc q1 vdd vss comparator
xcomp2 x2p x2n t2 t4 ckc q2 vdd vss comparator
xcomp3 x2p x2n vcm vcm ckc q3 vdd vss comparator
xcomp4 x2p x2n t4 t2 ckc q4 vdd vss comparator
xcomp5 x2p x2n t5 t1 ckc q5 vdd vss comparator
xcomp6 x2p x2n t6 t0 ckc q6 vdd vss comparator

* SERVOS
* Integral servos with a pole far below 1 Hz; over a transient of 20 us they stand still. The
* leak resistors are noiseless and give the DC solution a gain of 2e4. With 2e7 the operating
* point of one mismatch sample found no solution by gmin or source stepping.
gservo1 0 servo1 x1p x1n 2e-5
cservo1 servo1 0 1
rservo1 servo1 0 1e9 noisy=0
gservo2 0 servo2 x2p x2n 2e-5
cservo2 servo2 0 1
rservo2 servo2 0 1e9 noisy=0

* SWING DRIVE
* A step of the input up at 1 us and down at {reverse} s ramps one integrator into saturation
* each way. v(use1) and v(use2) choose the integrator, 60 mV steps int1 and 20 mV int2.
vramp ramp 0 pwl(0 0 1u 0 1.01u 1 {reverse} 1 {reverse_end} -1 20u -1)
vuse1 use1 0 0
vuse2 use2 0 0
bswing1 swing1 0 v=0.06*v(ramp)*v(use1)
bswing2 swing2 0 v=0.02*v(ramp)*v(use2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
{print_op}

{dynamic}.endc
.end
"""

DYNAMIC = """* SMALL SIGNAL
alter vin_ac ac = 1
ac lin 3 {settle_frequency} {gain_frequency}
{print_ac}

{noise}
* SWING
* A DC sweep of a saturating integrator restarted with gmin stepping at many points, so the swing
* is taken from a ramp in time instead.
alter vin_ac ac = 0
alter vuse1 dc = 1
tran 0.1u 20u 0 0.2u
wrdata swing1.data v(x1p,x1n)
alter vuse1 dc = 0
alter vuse2 dc = 1
tran 0.1u 20u 0 0.2u
wrdata swing2.data v(x2p,x2n)
"""

NOISE = """* NOISE
* integrated from 10 Hz, flicker included; KLU is not used because it breaks .noise
noise v(x1p,x1n) vin_ac dec 10 10 {band} 1
let noise_vrms = inoise_total
print noise_vrms
"""

OP_VALUES = {
    "u1": "v(inp,inn)", "vg1": "v(xint1.vgp,xint1.vgn)", "x1": "v(x1p,x1n)",
    "rin_p": "(v(inp)-v(xint1.vgp))/i(vmeter_p)", "rin_n": "(v(inn)-v(xint1.vgn))/i(vmeter_n)",
    "u2": "v(in2p,in2n)", "vg2": "v(xint2.vgp,xint2.vgn)", "x2": "v(x2p,x2n)",
    "r2_p": "(v(in2p)-v(xint2.vgp))/i(vmeter2_p)", "r2_n": "(v(in2n)-v(xint2.vgn))/i(vmeter2_n)",
}

AC_VALUES = {
    "u1": "v(inp,inn)", "vg1": "v(xint1.vgp,xint1.vgn)", "x1": "v(x1p,x1n)",
    "u2": "v(in2p,in2n)", "vg2": "v(xint2.vgp,xint2.vgn)", "x2": "v(x2p,x2n)",
}

THRESHOLD_DECK = """* moodsm block run: quantizer thresholds on the ladder
.include {header}
.include {netlist}
.param period={{1/fclk}}
.param fullscale={{vrefp-vrefn}}
.param edge={{period/4}}
.csparam stop={{edge+1.5*period-1n}}
.csparam half_vdd={{vdd/2}}
.csparam middle={{(vrefp+vrefn)/2}}
.csparam fullscale={{fullscale}}

{supply}
* CLOCK
vclock clock_source 0 pulse(0 {{vdd}} {{edge}} 0.5n 0.5n {{period/2-0.5n}} {{period}})
rclock clock_source clk 50
xclock clk ckc ckd ckm vdd vss clkgen
cw_ckc ckc vss 30f
cw_ckd ckd vss 50f
cw_ckm ckm vss 50f
.model dwa_in adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=0.1n fall_delay=0.1n)
aload [q6 q5 q4 q3 q2 q1 q0 ckd] [dq6 dq5 dq4 dq3 dq2 dq1 dq0 dckd] dwa_in

* QUANTIZER
* Comparator j sees its nominal threshold (j-3)/14 of full scale plus v(dj), through 1.5 kOhm a
* side (int2's output impedance near 100 MHz) and the 40 fF of the x2 wire.
xladder vrefp vrefn t0 t1 t2 t3 t4 t5 t6 vss ladder
cw_vcm t3 vss 20f
{comparators}

.control
set num_threads=1
let low = 0*vector(7) - 0.03
let high = 0*vector(7) + 0.03
let mid = 0*vector(7)
let level = 0
let value = 0
let j = 0
let iteration = 0

* TAPS
op
{print_taps}
destroy all

* BISECTION
* Two decisions a run and the second one is read, so that every comparator has been through one
* decision and reset at the same input.
while iteration < {steps}
  let j = 0
  while j < 7
    let mid[j] = (low[j] + high[j])/2
    let value = mid[j]
    alter vd$&j dc = $&value
    let j = j + 1
  end
  tran 50p $&stop 0 250p
  let j = 0
  while j < 7
    let level = v(q$&j)[length(time) - 1]
    if level > 0.2*half_vdd and level < 1.8*half_vdd
      echo "blocks: comparator $&j left q between the rails"
      quit 1
    end
    if level > half_vdd
      let high[j] = mid[j]
    else
      let low[j] = mid[j]
    end
    let j = j + 1
  end
  destroy all
  let iteration = iteration + 1
end
{print_thresholds}

.endc
.end
"""

DAC_DECK = run.ROOT / "benches/dac_edge.sp"


def _print(name, expression):
    return f"let {name} = {expression}\nprint {name}"


def _print_complex(name, expression):
    return f"let {name}_re = real({expression})\nlet {name}_im = imag({expression})\nprint {name}_re {name}_im"


STATIC_CODE = 4               # DAC code of the loop deck, units 0 to 3 selected


def loop_deck(header, netlist, code=STATIC_CODE, noise=True, dynamic=True):
    """Both integrators at the operating point, each DAC at code 4, with a .noise run where the
    model is to carry noise. Without dynamic the deck stops after the operating point, and noise
    is ignored."""
    switches = []
    for dac in (1, 2):
        for unit in range(UNITS):
            select = "sel_high" if unit < code else "sel_low"
            switches.append(f"xdac{dac}_{unit} {select} ckd ckm s{dac}p{unit} s{dac}n{unit} vrefp vrefn vdd vss dacsw")
            switches.append(f"vm{dac}p{unit} s{dac}p{unit} d{dac}p{unit} 0")
            switches.append(f"vm{dac}n{unit} s{dac}n{unit} d{dac}n{unit} 0")
            switches += latch_hold(f"xdac{dac}_{unit}", unit < code)
    values = dict(OP_VALUES)
    for dac in (1, 2):
        for unit in range(UNITS):
            values[f"state{dac}_{unit}"] = f"v(xdac{dac}_{unit}.q)/vdd"
            # each DAC's p pins land on vgn and its n pins on vgp
            for side, ground in (("p", "vgn"), ("n", "vgp")):
                values[f"ru{dac}{side}{unit}"] = f"(v(d{dac}{side}{unit})-v(xint{dac}.{ground}))/i(vm{dac}{side}{unit})"
                reference = "vrefp" if (side == "p") == (unit < code) else "vrefn"
                values[f"ron{dac}{side}{unit}"] = f"(v({reference})-v(d{dac}{side}{unit}))/i(vm{dac}{side}{unit})"
    print_op = "\n".join(_print(name, expression) for name, expression in values.items())
    print_ac = "\n".join(f"let ac_{name} = {expression}\n" + _print_complex(f"low_{name}", f"ac_{name}[0]") + "\n"
                         + _print_complex(f"high_{name}", f"ac_{name}[2]") for name, expression in AC_VALUES.items())
    later = DYNAMIC.format(print_ac=print_ac, noise=NOISE.format(band=BAND) if noise else "",
                           settle_frequency=SETTLE_FREQUENCY, gain_frequency=GAIN_FREQUENCY) if dynamic else ""
    return LOOP_DECK.format(
        header=header, netlist=netlist, supply=SUPPLY, switches="\n".join(switches), print_op=print_op, dynamic=later,
        reverse=SWING_REVERSE, reverse_end=SWING_REVERSE + 0.01e-6)


def latch_hold(instance, selected, high="vdd_static", low="vss"):
    """Resistors that hold a DAC unit's slave latch in one state at an operating point with the
    clocks held. A latch's DC solution is either state or neither, and nodesets did not survive
    gmin stepping. In the state they ask for, the resistors carry no current."""
    q, qb = (high, low) if selected else (low, high)
    name = instance.replace(".", "_")
    return [f"rhold_{name}_q {instance}.q {q} 1k noisy=0", f"rhold_{name}_qb {instance}.qb {qb} 1k noisy=0"]


def threshold_deck(header, netlist, steps=8):
    comparators = []
    for j in range(UNITS):
        nominal = f"{j - 3}*fullscale/14"
        comparators += [
            f"vd{j} d{j} 0 0",
            f"b{j}p s{j}p 0 v={{vincm}} + ({{{nominal}}} + v(d{j}))/2",
            f"b{j}n s{j}n 0 v={{vincm}} - ({{{nominal}}} + v(d{j}))/2",
            f"r{j}p s{j}p c{j}p 1.5k", f"r{j}n s{j}n c{j}n 1.5k",
            f"cw{j}p c{j}p vss 40f", f"cw{j}n c{j}n vss 40f",
            f"xcomp{j} c{j}p c{j}n t{j} t{6 - j} ckc q{j} vdd vss comparator",
        ]
    taps = "\n".join(_print(f"tap{j}", f"v(t{j},t{6 - j})") for j in range(UNITS))
    found = "\n".join(_print(f"threshold{j}", f"{j - 3}*fullscale/14 + (low[{j}] + high[{j}])/2") for j in range(UNITS))
    step = f"0.06/2^{steps}"
    bound = (f"if vecmax(high) > 0.03 - {step} or vecmin(low) < {step} - 0.03\n"
             '  echo "blocks: a threshold lies outside the search window"\n  quit 1\nend')
    return THRESHOLD_DECK.format(header=header, netlist=netlist, supply=SUPPLY, comparators="\n".join(comparators),
                                 print_taps=taps, print_thresholds=bound + "\n" + found, steps=steps)


def dac_deck(header, netlist):
    """The dac_edge bench's plain deck with the header and cells of a block run in place of what
    signoff supplies."""
    lines = DAC_DECK.read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


# ANALYSIS
def edge_charges(log):
    """Each unit's symmetric edge charge from the dac_edge deck's log, in the model's sign (C).

    The deck reads each unit's current on the op side less the on side, which the loop sees with
    the opposite sign. DAC2 is one figure in the model, the mean of its seven units.
    """
    found = {}
    for unit in range(UNITS):
        found[f"isi1_{unit}"] = -run.measured(log, f"edge1_{unit}_ac") * 1e-18
    dac2 = [run.measured(log, f"edge2_{unit}_ac") for unit in range(UNITS)]
    found["isi2"] = -float(np.mean(dac2)) * 1e-18
    delay = run.measured(log, "dac_delay_ns")
    if not np.all(np.isfinite(list(found.values()) + [delay])) or not 0 < delay < 30:
        raise ValueError("the DAC deck gave no finite charges or no delay within half a period")
    found["dac_delay"] = delay * 1e-9
    return found


def unit_resistances(positive, negative, switches):
    """Each DAC unit's resistance a side, as the differential loop sees it.

    positive and negative hold each unit's resistor a side (pin to virtual ground) and switches
    the on-resistances of the DAC's switches, whose mean is added to every resistor, since the
    switch in circuit changes with the code.
    """
    positive, negative = np.asarray(positive, dtype=float), np.asarray(negative, dtype=float)
    switches = np.asarray(switches, dtype=float)
    for values in (positive, negative):
        if values.size != UNITS or np.any(~np.isfinite(values)) or np.any(values <= 0):
            raise ValueError("every unit needs a positive resistance a side")
    if switches.size == 0 or np.any(~np.isfinite(switches)) or np.any(switches < 0):
        raise ValueError("the switch resistances must be finite and not negative")
    switch = switches.mean()
    return 2.0 / (1.0 / (positive + switch) + 1.0 / (negative + switch))


def series_branch(u, vg, x, r_in, r_units, frequency):
    """Impedance of an integrator's capacitor branch, from the complex node voltages of an AC run.

    The branch carries the input resistor's current less what the static DAC units draw from the
    virtual ground, and sees x + vg across it.
    """
    current = (u - vg) / r_in - vg * np.sum(1.0 / np.asarray(r_units, dtype=float))
    if current == 0:
        raise ValueError("no current in the capacitor branch")
    impedance = (x + vg) / current
    if impedance.imag >= 0:
        raise ValueError("the capacitor branch is not capacitive")
    capacitance = -1.0 / (2 * np.pi * frequency * impedance.imag)
    return capacitance, impedance.real


def opamp_gain(low, high, gain_frequency):
    """DC gain and single-pole gain-bandwidth of an op-amp, from x / vg at a low and a high frequency."""
    dc_gain, high_gain = abs(low), abs(high)
    if not (np.isfinite(dc_gain) and np.isfinite(high_gain)) or high_gain >= dc_gain or high_gain <= 1:
        raise ValueError("the op-amp gain does not fall from a DC value above unity")
    pole = gain_frequency / np.sqrt((dc_gain / high_gain) ** 2 - 1)
    return dc_gain, dc_gain * pole


def swing(time, x, reverse=SWING_REVERSE, fraction=SWING_SLOPE_FRACTION):
    """Output range of an integrator ramped into saturation each way, the smaller side.

    The input steps up at 1 us and down at reverse. On each ramp the swing ends where the slope
    falls under fraction of its value over the ramp's first stretch (10 to 40 % of its end value).
    """
    time, x = np.asarray(time, dtype=float), np.asarray(x, dtype=float)
    if time.size < 20 or time.size != x.size or np.any(~np.isfinite(x)) or np.any(np.diff(time) <= 0):
        raise ValueError("the swing run must hold a rising time and a finite output")
    ends = []
    for phase, sign in ((time < reverse, 1.0), (time >= reverse, -1.0)):
        ramp_time, ramp = time[phase], sign * x[phase]
        if ramp_time.size < 10:
            raise ValueError("a swing ramp holds too few points")
        slope = np.gradient(ramp, ramp_time)
        top = ramp.max()
        first = (ramp > 0.1 * top) & (ramp < 0.4 * top) & (slope > 0)
        if top <= 0 or not np.any(first):
            raise ValueError("an integrator did not ramp in its swing run")
        reference = np.median(slope[first])
        start = int(np.flatnonzero(first)[-1])
        flat = np.flatnonzero(slope[start:] < fraction * reference)
        if flat.size == 0:
            raise ValueError("an integrator did not saturate in its swing run")
        ends.append(ramp[start + flat[0]])
    return float(min(ends))


def _complex(log, name):
    return complex(run.measured(log, f"{name}_re"), run.measured(log, f"{name}_im"))


# BLOCK RUNS
STAGES = ((1, "rin", "ru1"), (2, "r2", "ru2"))

# parameters that a mismatch sample measures again, each in place of the nominal one
SAMPLE_PARAMETERS = (
    "rin", "r2", *(f"ru{stage}_{unit}" for stage in (1, 2) for unit in range(UNITS)), "vos1", "vos2",
    *(f"thr_{j}" for j in range(UNITS)), *(f"isi1_{unit}" for unit in range(UNITS)), "isi2", "dac_delay",
)


def operating_point(log, fullscale):
    """Input resistors, DAC unit resistances with their switches and op-amp offsets from the loop
    deck's operating point."""
    value = lambda name: run.measured(log, name)  # noqa: E731
    if abs(value("x1")) > 1e-3 or abs(value("x2")) > 1e-3 or abs(value("u1")) > fullscale:
        raise ValueError("the servos did not hold both integrators at zero")
    for stage in (1, 2):
        states = [value(f"state{stage}_{unit}") for unit in range(UNITS)]
        if any(abs(state - (unit < STATIC_CODE)) > 0.05 for unit, state in enumerate(states)):
            raise ValueError(f"the DAC{stage} units' latches did not hold code {STATIC_CODE} at the operating point")
    parameters = {}
    for stage, resistor, units in STAGES:
        parameters[resistor] = 2.0 / (1.0 / value(f"{resistor}_p") + 1.0 / value(f"{resistor}_n"))
        r_units = unit_resistances([value(f"ru{stage}p{unit}") for unit in range(UNITS)],
                                   [value(f"ru{stage}n{unit}") for unit in range(UNITS)],
                                   [value(f"ron{stage}{side}{unit}") for side in "pn" for unit in range(UNITS)])
        for unit in range(UNITS):
            parameters[f"{units}_{unit}"] = r_units[unit]
        parameters[f"vos{stage}"] = -value(f"vg{stage}")
    return parameters


def small_signal(log, operating):
    """Capacitors, Rz and both op-amps' gain and bandwidth from the loop deck's AC run, with the
    resistors of its operating point."""
    parameters = {}
    for stage, resistor, units in STAGES:
        r_in = operating[resistor]
        r_units = [operating[f"{units}_{unit}"] for unit in range(UNITS)]
        low = _complex(log, f"low_x{stage}") / _complex(log, f"low_vg{stage}")
        high = _complex(log, f"high_x{stage}") / _complex(log, f"high_vg{stage}")
        parameters[f"a{stage}"], parameters[f"gbw{stage}"] = opamp_gain(low, high, GAIN_FREQUENCY)
        capacitance, series = series_branch(
            _complex(log, f"high_u{stage}"), _complex(log, f"high_vg{stage}"), _complex(log, f"high_x{stage}"),
            r_in, r_units, GAIN_FREQUENCY)
        parameters[f"c{stage}"] = capacitance
        if stage == 2:
            parameters["rz"] = series
    return parameters


def loop_run(folder, header, netlist, env, noise=True, dynamic=True):
    """Runs the loop deck in folder. Without dynamic only the operating point is run and read."""
    deck = pathlib.Path(folder) / "loop.sp"
    deck.write_text(loop_deck(header, netlist, noise=noise, dynamic=dynamic))
    log = run.ngspice(deck, deck.with_suffix(".log"))
    parameters = operating_point(log, float(env["vrefp"]) - float(env["vrefn"]))
    if not dynamic:
        return parameters
    parameters.update(small_signal(log, parameters))
    parameters["noise_vrms"] = run.measured(log, "noise_vrms") if noise else 0.0
    for stage in (1, 2):
        name = f"v(x{stage}p,x{stage}n)"
        columns = waves.read_wrdata(deck.parent / f"swing{stage}.data", ["time", name])
        parameters[f"swing{stage}"] = swing(columns["time"], columns[name])
    return parameters


def threshold_run(folder, header, netlist):
    """Runs the quantizer deck in folder; returns the thresholds."""
    deck = pathlib.Path(folder) / "quantizer.sp"
    deck.write_text(threshold_deck(header, netlist))
    log = run.ngspice(deck, deck.with_suffix(".log"))
    return {f"thr_{j}": run.measured(log, f"threshold{j}") for j in range(UNITS)}


def dac_run(folder, header, netlist):
    """Runs the dac_edge deck in folder; returns each unit's edge charge (isi1_0 to isi1_6, isi2)
    and the delay from clk falling to the units' current (dac_delay)."""
    deck = pathlib.Path(folder) / "dac.sp"
    deck.write_text(dac_deck(header, netlist))
    return edge_charges(run.ngspice(deck, deck.with_suffix(".log")))


def _quantizer_and_dac(folder, header, netlist):
    return {**threshold_run(folder, header, netlist), **dac_run(folder, header, netlist)}


def _blocks_folder(folder):
    folder = pathlib.Path(folder) / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def measure(folder, header, netlist, env, noise=True):
    """Runs the block decks in a folder blocks under folder and returns the model's parameters
    for this corner and sample. Without noise, noise_vrms is zero and the .noise run is left out."""
    folder = _blocks_folder(folder)
    parameters = loop_run(folder, header, netlist, env, noise=noise)
    parameters.update(_quantizer_and_dac(folder, header, netlist))
    return parameters


def sample_measure(folder, header, netlist, env):
    """Runs the decks whose figures mismatch moves, in a folder blocks under folder, and returns
    the SAMPLE_PARAMETERS of this sample: the loop deck's operating point alone, the quantizer
    deck and the DAC deck."""
    folder = _blocks_folder(folder)
    parameters = loop_run(folder, header, netlist, env, dynamic=False)
    parameters.update(_quantizer_and_dac(folder, header, netlist))
    return {name: parameters[name] for name in SAMPLE_PARAMETERS}


# MISMATCH SAMPLES
def _is_switch_line(line):
    return "mc_mm_switch" in line.lower()


def _seed_words(line):
    words = line.split()
    if not words or not words[0].lower().startswith(".option"):
        return []
    return [index for index, word in enumerate(words) if word.lower().startswith("seed=")]


def sample_header(text, seed):
    """A corner's header text turned into mismatch sample seed's: MC_MM_SWITCH set to 1 and
    .option seed set to seed, every other line and option kept."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"a sample seed is a whole number from 1, not {seed!r}")
    lines = text.splitlines()
    switches = [number for number, line in enumerate(lines) if _is_switch_line(line)]
    seeds = [number for number, line in enumerate(lines) if _seed_words(line)]
    if len(switches) != 1:
        raise ValueError(f"the header sets MC_MM_SWITCH on {len(switches)} lines, not one")
    if len(seeds) != 1:
        raise ValueError(f"the header sets the seed on {len(seeds)} .option lines, not one")
    switch = lines[switches[0]].replace("=", " ").split()
    if len(switch) != 3 or switch[0].lower() != ".param" or switch[1] != "MC_MM_SWITCH" or switch[2] not in ("0", "1"):
        raise ValueError(f"cannot read the header's mismatch line: {lines[switches[0]]!r}")
    words = lines[seeds[0]].split()
    found = _seed_words(lines[seeds[0]])
    if len(found) != 1 or not words[found[0]][5:].isdigit():
        raise ValueError(f"cannot read the header's seed line: {lines[seeds[0]]!r}")
    lines[switches[0]] = ".param MC_MM_SWITCH=1"
    words[found[0]] = f"seed={seed}"
    lines[seeds[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def merge_sample(nominal, sample):
    """The nominal parameters with every one of SAMPLE_PARAMETERS taken from the sample."""
    if set(sample) != set(SAMPLE_PARAMETERS):
        missing = sorted(set(SAMPLE_PARAMETERS) - set(sample))
        extra = sorted(set(sample) - set(SAMPLE_PARAMETERS))
        raise ValueError(f"the sample lacks {missing} and holds {extra} beyond the sample parameters")
    absent = [name for name in SAMPLE_PARAMETERS if name not in nominal]
    if absent:
        raise ValueError(f"the nominal parameters lack {absent}")
    for name, value in sample.items():
        if not np.isfinite(value):
            raise ValueError(f"the sample's {name} is not finite")
    return {**nominal, **sample}
