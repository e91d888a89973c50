#!/usr/bin/env python3
"""Writes tests/cases/harmonics_tt.json from a harmonics bench run at tt.

Usage: tools/record_harmonics_case.py RUN_FOLDER [tests/cases/harmonics_tt.json]

RUN_FOLDER is the bench's folder (spec/harmonics/tt under the run's --out). The case holds the
model's parameter file of that run's plain half, as its block runs measured it, and the
transistors' recorded codes of both halves (the tone plain and inverted), so that
tests/test_model_agreement.py can hold the model to them without a transistor run.
"""
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import model  # noqa: E402

HALVES = (("half_plain", 1), ("half_inverted", -1))


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    folder = pathlib.Path(sys.argv[1])
    target = pathlib.Path(sys.argv[2] if len(sys.argv) == 3 else "tests/cases/harmonics_tt.json")
    params = model.read_params(folder / "model_half_plain.params")
    inverted = model.read_params(folder / "model_half_inverted.params")
    if float(inverted["u_amp"]) != -float(params["u_amp"]):
        raise SystemExit("the two halves' model runs are not the same tone plain and inverted")
    halves = [{"name": name, "sign": sign,
               "codes": [int(line) for line in (folder / f"transistor_{name}.txt").read_text().split()]}
              for name, sign in HALVES]
    case = {
        "written_by": "tools/record_harmonics_case.py from a harmonics bench run at tt",
        "settle": 64,
        "params": params,
        "halves": halves,
    }
    target.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {target}: " + ", ".join(f"{len(half['codes'])} codes {half['name']}" for half in halves))


if __name__ == "__main__":
    main()
