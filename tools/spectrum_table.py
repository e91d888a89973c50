#!/usr/bin/env python3
"""Table of doc/spectrum.md from the logs of `make spectrum`.

Usage: tools/spectrum_table.py [build/spectrum]

Reads the figures that benches/harmonics.py printed at each corner (command.log under
spec/spectrum/CORNER/) and prints the transistors and the model side by side. A corner without
figures is printed as such, so a failed run shows in the table.
"""
import pathlib
import re
import sys

CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?|[-+]?inf)\s*$")
ROWS = [
    ("SNDR (dB)", "sndr_db"),
    ("SFDR (dBc)", "sfdr_dbc"),
    ("HD2 (dBc)", "hd2_dbc"),
    ("HD3 (dBc)", "hd3_dbc"),
    ("HD4 (dBc)", "hd4_dbc"),
    ("HD5 (dBc)", "hd5_dbc"),
]


def figures(log):
    values = {}
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def shown(values, name):
    return f"{values[name]:.1f}" if name in values else "no figure"


def main():
    root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/spectrum")
    runs = {corner: figures(root / "spec/spectrum" / corner / "command.log") for corner in CORNERS}
    header = ["Figure"] + [f"{corner} {view}" for corner in CORNERS for view in ("transistors", "model")]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for label, name in ROWS:
        cells = [shown(runs[corner], prefix + name) for corner in CORNERS for prefix in ("", "model_")]
        print("| " + " | ".join([label] + cells) + " |")
    noise = [text for corner in CORNERS for text in
             ("", f"{shown(runs[corner], 'model_noise_sndr_min_db')} to {shown(runs[corner], 'model_noise_sndr_max_db')}")]
    print("| " + " | ".join(["SNDR with the model's noise, 8 seeds (dB)"] + noise) + " |")
    cpu = [text for corner in CORNERS for text in (shown(runs[corner], "cpu_s"), "")]
    print("| " + " | ".join(["CPU of the transistor run (s)"] + cpu) + " |")

if __name__ == "__main__":
    main()
