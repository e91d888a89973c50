#!/usr/bin/env python3
"""Prints the recorded transistor harmonics at tt, ss and ff beside the model's, and checks that
the recorded runs are of the circuit that CI signs off.

Usage: tools/harmonics_cases.py CELLS_SPICE

CELLS_SPICE is the cells file that signoff assembled for a bench of the CI run (the cells do not
change with the corner). The model is rerun on each case's parameters and stimulus
(moodsm/agreement.py); the transistor figures are the recorded run's. Exits 1 when a case is
missing or its digest differs from this circuit's, so that a changed circuit is not judged by an
old run; the limits themselves are held by tests/test_model_agreement.py.
"""
import pathlib
import runpy
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from moodsm import agreement  # noqa: E402


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    cells = pathlib.Path(sys.argv[1])
    if not cells.is_file():
        raise SystemExit(f"{cells} is missing")
    deck = runpy.run_path(str(ROOT / "benches/harmonics.py"))["DECK"]
    current = agreement.digest(cells.read_text(), deck)
    results, stale = {}, []
    with tempfile.TemporaryDirectory() as folder:
        for corner in agreement.CORNERS:
            case = agreement.load(agreement.case_path(corner))
            if case["digest"] != current:
                stale.append(corner)
            results[corner] = agreement.compare(case, pathlib.Path(folder))

    print("| Figure | " + " | ".join(f"{corner} transistors | {corner} model" for corner in agreement.CORNERS) + " |")
    print("|---|" + "---|---|" * len(agreement.CORNERS))
    for order in range(2, 6):
        cells_text = [f"{fit.dbc[order - 2]:.1f}" for corner in agreement.CORNERS for fit in results[corner].fits]
        print(f"| HD{order} (dBc) | " + " | ".join(cells_text) + " |")
    for index, band in enumerate(("1 to 4 MHz", "4 to 8 MHz")):
        cells_text = [f"{bands[index]:.2f}" for corner in agreement.CORNERS for bands in results[corner].bands]
        print(f"| Noise {band} (dB) | " + " | ".join(cells_text) + " |")
    gaps = [text for corner in agreement.CORNERS for text in
            (f"{results[corner].harmonic_gap_dbc:.1f} / {results[corner].ntf_gap_db:.2f}", "")]
    print("| In-band harmonic gap (dBc) / noise gap (dB) | " + " | ".join(gaps) + " |")
    print(f"limits: HD2 and HD3 <= {agreement.HARMONIC_DBC:g} dBc, harmonic gap <= {agreement.HARMONIC_GAP_DBC:g} "
          f"dBc, noise gap <= {agreement.NTF_GAP_DB:g} dB (tests/test_model_agreement.py)")
    if stale:
        raise SystemExit(f"the recorded harmonics runs at {', '.join(stale)} are not of this circuit; "
                         "rerun make harmonics-corners and make harmonics-case")
    print("the recorded runs are of this circuit (digest " + current[:16] + ")")


if __name__ == "__main__":
    main()
