#!/usr/bin/env python3
"""Writes tests/cases/harmonics_CORNER.json from a run of `make harmonics-corners`.

Usage: tools/record_harmonics_case.py [RUN_FOLDER]   (default build/harmonics-run)

For each corner under RUN_FOLDER/spec/harmonics/, the case holds the model's parameter file of the
run's plain half, as its block runs measured it, the transistors' codes of both halves (the tone
plain and inverted), and a digest of the circuit that the run simulated (moodsm/agreement.py), so
that CI can hold the model to the run without rerunning the transistors. Run it right after the
run, from the same tree: it refuses a run whose modulator or rig differs from the tree's.
"""
import json
import pathlib
import runpy
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from moodsm import agreement, model  # noqa: E402

HALVES = (("half_plain", 1), ("half_inverted", -1))


def record(folder, corner, deck):
    for source in ("netlist/moodsm.spice", "benches/rig.spice"):
        copy = folder / pathlib.Path(source).name
        if copy.read_text() != (ROOT / source).read_text().replace("$ROOT", str(ROOT)):
            raise SystemExit(f"{copy} is not this tree's {source}; rerun make harmonics-corners")
    params = model.read_params(folder / "model_half_plain.params")
    inverted = model.read_params(folder / "model_half_inverted.params")
    if float(inverted["u_amp"]) != -float(params["u_amp"]):
        raise SystemExit(f"{folder}: the two halves' model runs are not the same tone plain and inverted")
    halves = [{"name": name, "sign": sign,
               "codes": [int(line) for line in (folder / f"transistor_{name}.txt").read_text().split()]}
              for name, sign in HALVES]
    case = {
        "written_by": "tools/record_harmonics_case.py from a run of make harmonics-corners",
        "corner": corner,
        "settle": 64,
        "digest": agreement.digest((folder / "cells.spice").read_text(), deck),
        "params": params,
        "halves": halves,
    }
    target = agreement.case_path(corner)
    target.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {target.relative_to(ROOT)}: " + ", ".join(f"{len(half['codes'])} codes {half['name']}" for half in halves))


def main():
    if len(sys.argv) > 2:
        raise SystemExit(__doc__)
    run = pathlib.Path(sys.argv[1] if len(sys.argv) == 2 else "build/harmonics-run") / "spec/harmonics"
    deck = runpy.run_path(str(ROOT / "benches/harmonics.py"))["DECK"]
    for corner in agreement.CORNERS:
        if not (run / corner).is_dir():
            raise SystemExit(f"{run / corner} is missing; the run must hold tt, ss and ff")
        record(run / corner, corner, deck)


if __name__ == "__main__":
    main()
