#!/usr/bin/env python3
"""Prints the recorded transistor harmonics beside the model's, and checks that each recorded run
is of the circuit that CI signs off.

Usage: tools/harmonics_cases.py SPEC_FOLDER     (build/signoff/moodsm/spec after signoff run)

The current digest of a corner is taken from CI's own run of the model bench at that corner (its
cells file and header), this tree's modulator, rig, logic and harmonics deck, and the installed
ngspice. The variant case is checked against the same circuit with its patch applied to the
cells. Exits 1 when a case is missing or its digest differs, and names the parts that differ; the
limits themselves are held by tests/test_model_agreement.py.
"""
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from moodsm import agreement  # noqa: E402


def current_digest(spec, corner, version, patch=None):
    folder = spec / "model" / corner
    for name in ("cells.spice", "header.spice"):
        if not (folder / name).is_file():
            raise ValueError(f"{folder / name} is missing (signoff run makes it)")
    cells = (folder / "cells.spice").read_text()
    if patch is not None:
        cells = agreement.variant_cells(cells, patch)
    return agreement.tree_digest(cells, folder / "header.spice", version)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    spec = pathlib.Path(sys.argv[1])
    version = agreement.installed_version()

    cases = [(corner, agreement.case_path(corner)) for corner in agreement.CORNERS]
    cases.append((f"{agreement.VARIANT_CORNER} variant", agreement.variant_case_path()))
    results, problems = {}, []
    with tempfile.TemporaryDirectory() as folder:
        for label, path in cases:
            if not path.is_file():
                missing = "no recorded variant case" if path == agreement.variant_case_path() else "no recorded case"
                problems.append(f"{label}: {missing} ({path.relative_to(ROOT)})")
                continue
            case = agreement.load_variant() if path == agreement.variant_case_path() else agreement.load(path)
            try:
                current = current_digest(spec, case["corner"], version, case.get("variant"))
            except (OSError, ValueError) as error:
                problems.append(f"{label}: the digest of the current circuit can't be taken: {error}")
            else:
                differing = agreement.differing_parts(case["digest"], current)
                if not isinstance(case["digest"], dict):
                    problems.append(f"{label}: {path.relative_to(ROOT)} holds a digest of an older form, which can't "
                                    "be of this circuit")
                elif differing:
                    problems.append(f"{label}: {path.relative_to(ROOT)} is not of this circuit; it differs in "
                                    + ", ".join(differing))
            results[label] = agreement.compare(case, pathlib.Path(folder))

    labels = list(results)
    print("| Figure | " + " | ".join(f"{label} transistors | {label} model" for label in labels) + " |")
    print("|---|" + "---|---|" * len(labels))
    for order in range(2, 6):
        row = [f"{fit.dbc[order - 2]:.1f}" for label in labels for fit in results[label].fits]
        print(f"| HD{order} (dBc) | " + " | ".join(row) + " |")
    for index, band in enumerate(("1 to 4 MHz", "4 to 8 MHz")):
        row = [f"{bands[index]:.2f}" for label in labels for bands in results[label].bands]
        print(f"| Noise {band} (dB) | " + " | ".join(row) + " |")
    gaps = [text for label in labels for text in
            (f"{results[label].harmonic_gap_dbc:.1f} / {results[label].ntf_gap_db:.2f}", "")]
    print("| In-band complex harmonic gap (dBc) / noise gap (dB) | " + " | ".join(gaps) + " |")
    print(f"limits: HD2 and HD3 <= {agreement.HARMONIC_DBC:g} dBc (not the variant), harmonic gap <= "
          f"{agreement.HARMONIC_GAP_DBC:g} dBc, noise gap <= {agreement.NTF_GAP_DB:g} dB "
          "(tests/test_model_agreement.py)")
    print(f"simulator: {version}")
    if problems:
        raise SystemExit("\n".join(problems) + "\nrecord the cases again (make harmonics-corners harmonics-case, "
                         "make harmonics-variant)")
    print("every recorded run is of this circuit")


if __name__ == "__main__":
    main()
