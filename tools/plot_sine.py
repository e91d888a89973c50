#!/usr/bin/env python3
"""Draws doc/img/sine_tt.png from a sine bench run folder (sine.data)."""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import measure, timing, waves  # noqa: E402

FCLK, VDD, SETTLE, RECORD = 16e6, 1.8, 32, 256


def main(folder, target):
    names = ["time", "v(dout2)", "v(dout1)", "v(dout0)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
    columns = waves.read_wrdata(pathlib.Path(folder) / "sine.data", names)
    time = columns["time"]
    instants = timing.code_instants(FCLK, SETTLE + RECORD)
    bits = [waves.logic_bits(waves.sample(time, columns[f"v(dout{bit})"], instants), VDD) for bit in (2, 1, 0)]
    levels = measure.code_to_fs(waves.codes_from_bits(*bits))[SETTLE:]
    amplitude, phase, offset = measure.sine_fit(levels, 1 / 128)
    cycles = np.arange(RECORD)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, dpi=80)
    top.step(cycles, levels, where="post", lw=0.8, label="output level")
    top.plot(cycles, amplitude * np.cos(2 * np.pi * cycles / 128 + phase) + offset, lw=1.5, label=f"fit, {amplitude:.4f} FS")
    top.set_ylabel("full scale")
    top.legend(loc="upper right", fontsize=8)
    start = timing.edges(FCLK, SETTLE + 1)[-1]
    kept = time >= start
    cycle_time = (time[kept] - start) * FCLK
    bottom.plot(cycle_time, columns["v(xdut.x1p)"][kept] - columns["v(xdut.x1n)"][kept], lw=0.8, label="int1")
    bottom.plot(cycle_time, columns["v(xdut.x2p)"][kept] - columns["v(xdut.x2n)"][kept], lw=0.8, label="int2")
    bottom.set_ylabel("differential output (V)")
    bottom.set_xlabel("clock cycle after settling")
    bottom.legend(loc="upper right", fontsize=8)
    figure.suptitle("moodsm, -3 dBFS at fclk/128, tt, int1 extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
