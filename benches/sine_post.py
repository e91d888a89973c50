#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import measure, run, timing, waves  # noqa: E402

SETTLE, RECORD = 32, 256
AMPLITUDE = 0.707946       # -3 dBFS
NAMES = ["time", "v(dout2)", "v(dout1)", "v(dout0)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.vcm)"]


def main():
    env = run.environment("dir", "fclk", "vdd")
    columns = waves.read_wrdata(pathlib.Path(env["dir"]) / "sine.data", NAMES)
    time = columns["time"]
    instants = timing.code_instants(env["fclk"], SETTLE + RECORD)
    bits = [waves.logic_bits(waves.sample(time, columns[f"v(dout{bit})"], instants), float(env["vdd"])) for bit in (2, 1, 0)]
    codes = waves.codes_from_bits(*bits)[SETTLE:]

    amplitude, _, offset = measure.sine_fit(measure.code_to_fs(codes), 1 / 128)
    print(f"amplitude_error_pct = {measure.amplitude_error_pct(amplitude, AMPLITUDE):.4f}")
    print(f"amplitude_fs = {amplitude:.5f}")
    print(f"offset_fs = {offset:.5f}")

    # peaks between samples over the record, a side around vcm (R3)
    # the _dm figures keep only the differential half, without common-mode kicks
    start = timing.edges(env["fclk"], SETTLE + 1)[-1]
    kept = time >= start
    vcm = columns["v(xdut.vcm)"][kept]
    for stage in (1, 2):
        plus, minus = columns[f"v(xdut.x{stage}p)"][kept], columns[f"v(xdut.x{stage}n)"][kept]
        print(f"int{stage}_peak_v = {measure.peak_swing(vcm, plus, minus):.4f}")
        print(f"int{stage}_peak_dm_v = {measure.peak_swing(0, (plus - minus) / 2):.4f}")


if __name__ == "__main__":
    main()
