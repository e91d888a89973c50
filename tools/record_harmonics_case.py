#!/usr/bin/env python3
"""Writes the recorded cases of the harmonics bench that tests/test_model_agreement.py holds the
model to.

Usage:
  tools/record_harmonics_case.py [RUN_FOLDER]              tt, ss and ff of make harmonics-corners
                                                           (default build/harmonics-run)
  tools/record_harmonics_case.py --copy PATCH TREE         a copy of this tree with a cell variant
                                                           applied, for make harmonics-variant
  tools/record_harmonics_case.py --variant PATCH RUN_FOLDER
                                                           the variant's run at tt, from that copy

Each case holds the model's parameter file of the run's plain half, as its block runs measured
it, the transistors' codes of both halves (the tone plain and inverted), and the digest of the run
folder (moodsm/agreement.py). A variant case also names its patch.
"""
import argparse
import json
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from moodsm import agreement, model  # noqa: E402

COPY_MARK = ".harmonics-variant"      # a folder holding this file was made by --copy and may be replaced


def record(folder, corner, target, written_by, variant=None):
    written = [f"{kind}_{name}.{suffix}" for name, _ in agreement.HALVES
               for kind, suffix in (("model", "params"), ("transistor", "txt"))]
    missing = [name for name in written if not (folder / name).is_file()]
    if missing:
        raise SystemExit(f"{folder}: the run did not finish ({', '.join(missing)} missing)")
    params = model.read_params(folder / "model_half_plain.params")
    inverted = model.read_params(folder / "model_half_inverted.params")
    if float(inverted["u_amp"]) != -float(params["u_amp"]):
        raise SystemExit(f"{folder}: the two halves' model runs are not the same tone plain and inverted")
    try:
        digest = agreement.run_digest(folder)
    except ValueError as error:
        raise SystemExit(f"{folder}: {error}") from None
    halves = [{"name": name, "sign": sign,
               "codes": [int(line) for line in (folder / f"transistor_{name}.txt").read_text().split()]}
              for name, sign in agreement.HALVES]
    case = {"written_by": written_by, "corner": corner, "settle": 64, "digest": digest, "params": params,
            "halves": halves}
    if variant is not None:
        case["variant"] = variant
    target.write_text(json.dumps(case, indent=1) + "\n")
    counts = ", ".join(f"{len(half['codes'])} codes {half['name']}" for half in halves)
    print(f"wrote {target.relative_to(ROOT)}: {counts}")


def corners(run):
    run = pathlib.Path(run) / "spec/harmonics"
    for corner in agreement.CORNERS:
        if not (run / corner).is_dir():
            raise SystemExit(f"{run / corner} is missing; the run must hold tt, ss and ff")
    for corner in agreement.CORNERS:
        record(run / corner, corner, agreement.case_path(corner),
               "tools/record_harmonics_case.py from a run of make harmonics-corners")


def checked_patch(name):
    try:
        return agreement.variant_patch(name)
    except ValueError as error:
        raise SystemExit(str(error)) from None


def copy(name, tree):
    """This tree's tracked files, as they stand, in a folder outside the repository, with the
    variant applied."""
    patch = checked_patch(name)
    tree = pathlib.Path(tree).resolve()
    if tree == ROOT or tree.is_relative_to(ROOT):
        raise SystemExit(f"{tree} lies inside the repository; the variant is built outside it")
    if tree.exists():
        if not (tree / COPY_MARK).is_file():
            raise SystemExit(f"{tree} exists and was not made by --copy; remove it or choose another folder")
        shutil.rmtree(tree)
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for relative in filter(None, listed.decode().split("\0")):
        source = ROOT / relative
        if source.is_file():
            (tree / relative).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / relative)
    (tree / COPY_MARK).write_text(f"{patch.relative_to(ROOT)}\n")
    try:
        agreement.apply_variant(patch, tree)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    print(f"copied the tree to {tree} and applied {patch.relative_to(ROOT)}")


def variant(name, run):
    patch = checked_patch(name)
    folder = pathlib.Path(run) / "spec/harmonics" / agreement.VARIANT_CORNER
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing")
    record(folder, agreement.VARIANT_CORNER, agreement.variant_case_path(),
           "tools/record_harmonics_case.py from a run of make harmonics-variant",
           patch.relative_to(ROOT).as_posix())


def main():
    parser = argparse.ArgumentParser(usage=__doc__)
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--copy", metavar="PATCH")
    modes.add_argument("--variant", metavar="PATCH")
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args()
    if args.copy:
        if not args.folder:
            raise SystemExit("--copy needs the folder of the copy")
        copy(args.copy, args.folder)
    elif args.variant:
        if not args.folder:
            raise SystemExit("--variant needs the run folder")
        variant(args.variant, args.folder)
    else:
        corners(args.folder or "build/harmonics-run")


if __name__ == "__main__":
    main()
