#!/usr/bin/env python3
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import measure, run, timing, waves  # noqa: E402

CYCLES = 96
AMPLITUDE = 0.707946       # -3 dBFS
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
    x2 = waves.sample(time, columns["v(xdut.x2p)"], rising) - waves.sample(time, columns["v(xdut.x2n)"], rising)
    return waves.codes_from_bits(*bits), x2


def main():
    env = run.environment("dir", "header", "netlist", "fclk", "vdd", "vrefp", "vrefn")
    folder = pathlib.Path(env["dir"])
    period = 1 / float(env["fclk"])
    fullscale = float(env["vrefp"]) - float(env["vrefn"])
    stop = timing.edges(env["fclk"], CYCLES + 1)[-1] + 0.25 * period

    modulator = run.localise("netlist/moodsm.spice", folder)
    codes, x2 = simulate("direct", modulator, env, folder, stop)
    codes_buffered, x2_buffered = simulate("buffered", buffered(modulator, folder), env, folder, stop)

    # Decisions are compared from reset up to the first one that differs, after which the two
    # loops part. The int2 outputs are compared at the rising edges up to that decision.
    moved = measure.first_difference(codes, codes_buffered)
    same = CYCLES if moved is None else moved
    compared = slice(0, same + 1)
    thresholds = measure.thresholds() * fullscale
    print(f"cycles_same = {same}")
    print(f"x2_shift_mv = {1e3 * max(abs(x2[compared] - x2_buffered[compared])):.4f}")
    print(f"x2_margin_mv = {1e3 * measure.threshold_margin(x2_buffered[compared], thresholds):.4f}")
    if moved is not None:
        print(f"moved_shift_mv = {1e3 * abs(x2[moved] - x2_buffered[moved]):.4f}")
        print(f"moved_margin_mv = {1e3 * measure.threshold_margin(x2_buffered[moved:moved + 1], thresholds):.4f}")


if __name__ == "__main__":
    main()
