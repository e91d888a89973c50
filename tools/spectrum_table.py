#!/usr/bin/env python3
"""Tables of the transistors' and the model's harmonics from the logs of benches/harmonics.py.

Usage: tools/spectrum_table.py [RUN_FOLDER] [--bench spectrum|harmonics|harmonics_skew|harmonics_tight]

RUN_FOLDER holds spec/BENCH/CORNER/command.log for each corner: build/spectrum for `make
spectrum` (doc/harmonics.md), build/signoff/moodsm for the harmonics bench in CI. The transistors
and the model stand side by side. A corner without figures is printed as such, so a failed run
shows in the table.
"""
import argparse
import pathlib
import re

CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?|[-+]?inf)\s*$")
HARMONICS = [("HD2 (dBc)", "hd2_dbc"), ("HD3 (dBc)", "hd3_dbc"), ("HD4 (dBc)", "hd4_dbc"), ("HD5 (dBc)", "hd5_dbc")]
ROWS = {
    "spectrum": [("SNDR (dB)", "sndr_db"), ("SFDR (dBc)", "sfdr_dbc")] + HARMONICS,
    "harmonics": HARMONICS + [("SNDR of the fit, to 150 kHz (dB)", "sndr_fit_db"),
                              ("Noise 1 to 4 MHz (dB)", "noise_1_4mhz_db"), ("Noise 4 to 8 MHz (dB)", "noise_4_8mhz_db")],
}
ROWS["harmonics_skew"] = ROWS["harmonics_tight"] = ROWS["harmonics"]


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
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/spectrum")
    parser.add_argument("--bench", choices=sorted(ROWS), default="spectrum")
    args = parser.parse_args()
    root = pathlib.Path(args.folder)
    runs = {corner: figures(root / "spec" / args.bench / corner / "command.log") for corner in CORNERS}
    header = ["Figure"] + [f"{corner} {view}" for corner in CORNERS for view in ("transistors", "model")]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for label, name in ROWS[args.bench]:
        cells = [shown(runs[corner], prefix + name) for corner in CORNERS for prefix in ("", "model_")]
        print("| " + " | ".join([label] + cells) + " |")
    if args.bench == "spectrum":
        noise = [text for corner in CORNERS for text in
                 ("", f"{shown(runs[corner], 'model_noise_sndr_min_db')} to "
                      f"{shown(runs[corner], 'model_noise_sndr_max_db')}")]
        print("| " + " | ".join(["SNDR with the model's noise, 8 seeds (dB)"] + noise) + " |")
    else:
        gaps = [text for corner in CORNERS for text in
                (f"{shown(runs[corner], 'harmonic_gap_dbc')} / {shown(runs[corner], 'ntf_gap_db')}", "")]
        print("| " + " | ".join(["Largest harmonic gap (dBc) / noise gap (dB)"] + gaps) + " |")
    cpu = [text for corner in CORNERS for text in (shown(runs[corner], "cpu_s"), "")]
    print("| " + " | ".join(["CPU of the transistor runs (s)"] + cpu) + " |")


if __name__ == "__main__":
    main()
