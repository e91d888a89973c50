#!/usr/bin/env python3
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import measure, run, timing, waves  # noqa: E402

CYCLES = 96
AMPLITUDE = 0.707946       # -3 dBFS
CM_RANGE = 0.1             # V of int2 common mode either side of vincm
NAMES = ["time", "v(dout2)", "v(dout1)", "v(dout0)", "v(xdut.x2p)", "v(xdut.x2n)"]

DECK = """* moodsm kick bench, {variant} quantizer inputs
.include {header}
.include {netlist}
.include {modulator}
.include {rig}
.param u_dc=0 u_amp={{{amplitude}*fullscale}} u_freq={{fclk/128}}
.option klu chgtol=1e-12
.control
set num_threads=1
save v(dout2) v(dout1) v(dout0) v(xdut.x2p) v(xdut.x2n)
tran 2n {stop} 0 4n
set wr_singlescale
set wr_vecnames
wrdata {variant}.data v(dout2) v(dout1) v(dout0) v(xdut.x2p) v(xdut.x2n)
.endc
.end
"""

# The comparators see int2 through bench buffers, and seven more comparators with their clock
# held low give int2 the same static input load, so only the kicks are taken away. Each buffer
# is a transconductance into 1 Ohm, because KLU stops at the first time point with a VCVS there.
BUFFERS = """gbuffer_p vss x2p_buffered x2p vss 1
rbuffer_p x2p_buffered vss 1
gbuffer_n vss x2n_buffered x2n vss 1
rbuffer_n x2n_buffered vss 1
xload0 x2p x2n t0 t6 vss load0 vdd vss comparator
xload1 x2p x2n t1 t5 vss load1 vdd vss comparator
xload2 x2p x2n t2 t4 vss load2 vdd vss comparator
xload3 x2p x2n vcm vcm vss load3 vdd vss comparator
xload4 x2p x2n t4 t2 vss load4 vdd vss comparator
xload5 x2p x2n t5 t1 vss load5 vdd vss comparator
xload6 x2p x2n t6 t0 vss load6 vdd vss comparator
.ends moodsm
"""


def buffered(source, folder):
    """Copy of the modulator whose comparators are driven through bench buffers."""
    text = source.read_text()
    text, count = re.subn(r"^(xcomp\d) x2p x2n ", r"\1 x2p_buffered x2n_buffered ", text, flags=re.MULTILINE)
    if count != 7 or text.count(".ends moodsm") != 1:
        raise SystemExit("the modulator's comparators were not found")
    target = pathlib.Path(folder) / "moodsm_buffered.spice"
    target.write_text(text.replace(".ends moodsm\n", BUFFERS))
    return target


def simulate(variant, modulator, env, folder, stop):
    deck = folder / f"{variant}.sp"
    deck.write_text(DECK.format(
        variant=variant, amplitude=AMPLITUDE, header=env["header"], netlist=env["netlist"],
        modulator=modulator, rig=run.localise("benches/rig.spice", folder), stop=stop))
    run.ngspice(deck, folder / f"{variant}.log")
    columns = waves.read_wrdata(folder / f"{variant}.data", NAMES)
    time = columns["time"]
    held = timing.code_instants(env["fclk"], CYCLES)
    bits = [waves.logic_bits(waves.sample(time, columns[f"v(dout{bit})"], held), float(env["vdd"])) for bit in (2, 1, 0)]
    rising = timing.edges(env["fclk"], CYCLES)
    x2p, x2n = (waves.sample(time, columns[f"v(xdut.{name})"], rising) for name in ("x2p", "x2n"))
    return waves.codes_from_bits(*bits), x2p - x2n, (x2p + x2n) / 2


def main():
    env = run.environment("dir", "header", "netlist", "fclk", "vdd", "vrefp", "vrefn", "vincm")
    folder = pathlib.Path(env["dir"])
    period = 1 / float(env["fclk"])
    fullscale = float(env["vrefp"]) - float(env["vrefn"])
    stop = timing.edges(env["fclk"], CYCLES + 1)[-1] + 0.25 * period

    modulator = run.localise("netlist/moodsm.spice", folder)
    codes, x2, cm = simulate("direct", modulator, env, folder, stop)
    codes_buffered, x2_buffered, cm_buffered = simulate("buffered", buffered(modulator, folder), env, folder, stop)
    thresholds = measure.thresholds() * fullscale

    # Decisions are compared from reset up to the first one that differs, after which the two
    # loops part. x2_step is the change of the int2 difference from one rising edge to the next,
    # which is what one cycle of kicks adds.
    moved = measure.first_difference(codes, codes_buffered)
    same = CYCLES if moved is None else moved
    shift = (x2 - x2_buffered)[:same + 1]
    print(f"cycles_same = {same}")
    print(f"x2_shift_mv = {1e3 * max(abs(shift)):.4f}")
    if shift.size > 1:
        print(f"x2_step_mv = {1e3 * max(abs(shift[1:] - shift[:-1])):.4f}")

    # Each run's decisions are judged against the code that int2's output at the rising edge calls
    # for. Where int2's common mode lies more than CM_RANGE from vincm (int2 clipped after reset),
    # the comparators' two input pairs leave their range, so those cycles are counted apart.
    for name, run_codes, run_x2, run_cm in (("", codes, x2, cm), ("_buffered", codes_buffered, x2_buffered, cm_buffered)):
        inside = abs(run_cm - float(env["vincm"])) <= CM_RANGE
        count, error = measure.decision_errors(run_x2[inside], run_codes[inside], thresholds)
        print(f"wrong_decisions{name} = {count}")
        print(f"decision_error{name}_mv = {1e3 * error:.4f}")
        if not inside.all():
            count, error = measure.decision_errors(run_x2[~inside], run_codes[~inside], thresholds)
            print(f"cycles_outside{name} = {int((~inside).sum())}")
            print(f"wrong_outside{name} = {count}")
            print(f"decision_error_outside{name}_mv = {1e3 * error:.4f}")


if __name__ == "__main__":
    main()
