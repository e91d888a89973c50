#!/usr/bin/env python3
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import blocks, measure, model, run, timing, waves  # noqa: E402

SETTLE, WINDOW = 32, 128
RU1 = 252e3               # DAC1 unit resistor, nominal
UNIT_CURRENT = 0.5 / RU1  # one unit at full scale into a 0.5 V virtual ground

SWITCH_DECK = """* moodsm dc bench, DAC switch resistance
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
vrefp vrefp 0 {{vrefp}}
vrefn vrefn 0 {{vrefn}}
vhigh high 0 {{vdd}}
vlow low 0 0
vckd ckd 0 {{vdd}}
vckm ckm 0 {{vdd}}
* each unit sources or sinks its full-scale current, about 2 uA, into a 0.5 V virtual ground
xhigh high ckd ckm op_high on_high vrefp vrefn vdd vss dacsw
xlow low ckd ckm op_low on_low vrefp vrefn vdd vss dacsw
* the slave latches held in their states, where the resistors carry no current
rhold_high_q xhigh.q high 1k
rhold_high_qb xhigh.qb low 1k
rhold_low_q xlow.q low 1k
rhold_low_qb xlow.qb high 1k
iop_high op_high 0 {unit}
ion_low on_low 0 {unit}
iop_low 0 op_low {unit}
ion_high 0 on_high {unit}
.control
set num_threads=1
op
let ron_p = max((v(vrefp) - v(op_high)), (v(vrefp) - v(on_low))) / {unit}
let ron_n = max((v(op_low) - v(vrefn)), (v(on_high) - v(vrefn))) / {unit}
echo "ron_p = $&ron_p"
echo "ron_n = $&ron_n"
.endc
.end
"""

DECK = """* moodsm dc bench, dcin = {dcin}
.include {header}
.include {netlist}
.include {modulator}
.include {rig}
.param u_dc={{dcin*fullscale}} u_amp=0 u_freq={fclk}

* SOLVER
* KLU, a 1 pC charge tolerance and a 4 ns step ceiling, so that the edges of the small clock and
* logic nodes no longer set the step (doc/notes/sim-transient-cost.md)
.option klu chgtol=1e-12

* OFFSET AND GAIN SERVO (R7)
* Used by the operating point alone, with the clock low and the DAC units' latches at whichever
* code the operating point finds, which their outputs give: a servo pulls current from int1's
* input pins to hold its output at zero. Its gain is zeroed before the transient.
gservo 0 servo xdut.x1p xdut.x1n 1e-3
rservo servo 0 1e9 noisy=0
gservo_p inp 0 servo 0 1e-3
gservo_n 0 inn servo 0 1e-3

.control
set num_threads=1
op
let op_u = v(inp) - v(inn)
let op_vd = v(xdut.xint1.vgp) - v(xdut.xint1.vgn)
let op_x1 = v(xdut.x1p) - v(xdut.x1n)
let op_fs = v(vrefp) - v(vrefn)
let op_units = (v(xdut.xdac1_0.q) + v(xdut.xdac1_1.q) + v(xdut.xdac1_2.q) + v(xdut.xdac1_3.q) + v(xdut.xdac1_4.q) + v(xdut.xdac1_5.q) + v(xdut.xdac1_6.q))/v(vdd)
echo "op_u = $&op_u"
echo "op_vd = $&op_vd"
echo "op_x1 = $&op_x1"
echo "op_fs = $&op_fs"
echo "op_units = $&op_units"
alter @gservo[gain] = 0
save v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n) i(vsupply)
tran 2n {stop} 0 4n
meas tran supply_avg avg i(vsupply) from={start} to={end}
set wr_singlescale
set wr_vecnames
wrdata waves.data v(dout2) v(dout1) v(dout0) v(xdut.x1p) v(xdut.x1n)
.endc
.end
"""


def main():
    env = run.environment("dir", "header", "netlist", "dcin", "fclk", "vdd", "vrefp", "vrefn")
    folder = pathlib.Path(env["dir"])
    dcin, vdd = float(env["dcin"]), float(env["vdd"])
    period = 1 / float(env["fclk"])
    fullscale = float(env["vrefp"]) - float(env["vrefn"])

    edges = timing.edges(env["fclk"], SETTLE + WINDOW + 1)
    deck = folder / "dc.sp"
    deck.write_text(DECK.format(
        dcin=dcin, fclk=env["fclk"], header=env["header"], netlist=env["netlist"],
        modulator=run.localise("netlist/moodsm.spice", folder), rig=run.localise("benches/rig.spice", folder),
        stop=edges[-1] + 0.25 * period, start=edges[SETTLE], end=edges[-1]))
    log = run.ngspice(deck, folder / "dc.log")
    modulator_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    columns = waves.read_wrdata(folder / "waves.data", ["time", "v(dout2)", "v(dout1)", "v(dout0)", "v(xdut.x1p)", "v(xdut.x1n)"])
    time = columns["time"]
    held = timing.code_instants(env["fclk"], SETTLE + WINDOW)
    bits = [waves.logic_bits(waves.sample(time, columns[f"v(dout{bit})"], held), vdd) for bit in (2, 1, 0)]
    codes = waves.codes_from_bits(*bits)
    x1 = (waves.sample(time, columns["v(xdut.x1p)"], edges) - waves.sample(time, columns["v(xdut.x1n)"], edges)) / fullscale

    # SWITCH RESISTANCE (R2)
    switch = folder / "switch.sp"
    switch.write_text(SWITCH_DECK.format(header=env["header"], netlist=env["netlist"], unit=UNIT_CURRENT))
    switch_log = run.ngspice(switch, folder / "switch.log")
    ron = max(run.measured(switch_log, "ron_p"), run.measured(switch_log, "ron_n"))

    # OFFSET AND GAIN (R7)
    units = run.measured(log, "op_units")
    if abs(units - round(units)) > 0.05 or abs(run.measured(log, "op_x1")) > 1e-3:
        raise SystemExit("the servo operating point did not settle at a whole code with int1 at zero")
    level = (2 * round(units) - measure.LEVELS) / measure.LEVELS * run.measured(log, "op_fs")
    offset, gain_error = measure.offset_and_gain(run.measured(log, "op_u"), run.measured(log, "op_vd"), level)

    # MEASURED WINDOW
    window = codes[SETTLE:]
    before = codes[SETTLE - 1]
    plain = measure.plain_mean(window)
    k1 = measure.fit_k1(window, before, x1[SETTLE:])
    balanced = measure.charge_balanced_mean(window, before, x1[SETTLE], x1[-1], k1)
    supply = -run.measured(log, "supply_avg")

    print(f"code_error_pct = {measure.code_error_pct(plain, dcin):.4f}")
    print(f"mean_plain = {plain:.5f}")
    print(f"mean_balanced = {balanced:.5f}")
    print(f"k1_fit = {k1:.4f}")
    print(f"idd_ma = {supply * 1e3:.4f}")
    print(f"opamp1_offset_mv = {offset * 1e3:.4f}")
    print(f"dac1_gain_error_pct = {gain_error * 100:.4f}")
    print(f"ron_ohm = {ron:.1f}")
    print(f"ron_ru1_pct = {100 * ron / RU1:.4f}")
    print(f"cpu_s = {modulator_cpu:.1f}")

    # MODEL AT THE SAME INPUT (R5)
    # Its own block runs; the transistors are silent in transient, so the model runs without noise.
    # model_agreement is a corner row, so a mismatch sample skips the model.
    if run.mismatch(env["header"]):
        return
    parameters = blocks.measure(folder, env["header"], env["netlist"], env, noise=False)
    first = model.RESET_CYCLES + SETTLE
    params = {"fclk": float(env["fclk"]), "cycles": first + WINDOW + 1, "seed": 1, "rotate": 1,
              "vfs": fullscale, "u_dc": dcin * fullscale, "u_amp": 0.0, "u_freq": float(env["fclk"]) / 128,
              "band": blocks.BAND, **parameters}
    record, _ = model.run(params, folder, "model_dc")
    model_window = record.codes[first:first + WINDOW]
    model_x1 = record.x1[first:first + WINDOW + 1] / fullscale
    model_k1 = measure.fit_k1(model_window, record.codes[first - 1], model_x1)
    model_balanced = measure.charge_balanced_mean(model_window, record.codes[first - 1], model_x1[0], model_x1[-1], model_k1)

    print(f"model_mean_plain = {measure.plain_mean(model_window):.5f}")
    print(f"model_mean_balanced = {model_balanced:.5f}")
    print(f"model_gap_pct = {100 * abs(model_balanced - balanced):.4f}")


if __name__ == "__main__":
    main()
