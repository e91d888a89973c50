#!/usr/bin/env python3
"""Prints the datasheet's tables from a signoff run: every row at every corner (values.csv), or the
model's parameters at each corner (the model bench's parameter files)."""
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from moodsm import model  # noqa: E402

CORNERS = ("tt", "ss", "ff")
VIEWS = {"model": "model, from block runs", "logic": "RTL", "flow": "routed, sky130hd"}


def rows_of(*configurations):
    """The rows of the locked limits and of the project's own configuration, in file order."""
    rows = {}
    for configuration in configurations:
        rows.update({row["name"]: row for row in tomllib.loads(configuration.read_text()).get("spec", [])})
    return rows


def worst(row, values):
    return min(values) if "min" in row and "max" not in row else max(values)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


PARAMETERS = [
    ("rin", "Rin a side (kOhm)", 1e-3), ("c1", "C1 a side (pF)", 1e12),
    ("a1", "Op-amp 1 DC gain (V/V)", 1), ("gbw1", "Op-amp 1 GBW with its load (MHz)", 1e-6),
    ("vos1", "Op-amp 1 offset (uV)", 1e6), ("swing1", "int1 swing, differential (V)", 1),
    ("r2", "R2 a side (kOhm)", 1e-3), ("c2", "C2 a side (pF)", 1e12), ("rz", "Rz a side (kOhm)", 1e-3),
    ("a2", "Op-amp 2 DC gain (V/V)", 1), ("gbw2", "Op-amp 2 GBW with its load (MHz)", 1e-6),
    ("swing2", "int2 swing, differential (V)", 1), ("dac_delay", "DAC delay after the falling edge (ns)", 1e9),
    ("noise_vrms", "Input noise to 125 kHz (uVrms)", 1e6),
    ("isi2", "Charge of a DAC2 unit's edge (aC)", 1e18),
]


def parameters(spec):
    """The model's parameters at each corner, from the model bench's parameter files under spec."""
    found = {}
    for corner in CORNERS:
        text = model.read_params(pathlib.Path(spec) / "model" / corner / "model_dwa.params")
        found[corner] = {name: float(value) for name, value in text.items()}
    print("| Parameter | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, label, scale in PARAMETERS:
        print(f"| {label} | " + " | ".join(f"{found[corner][name] * scale:.4g}" for corner in CORNERS) + " |")
    for prefix, label, scale in (("ru1", "DAC1 units a side (kOhm)", 1e-3), ("ru2", "DAC2 units a side (kOhm)", 1e-3),
                                 ("isi1", "Charge of a DAC1 unit's edge (aC)", 1e18)):
        cells = [f"{min(found[c][f'{prefix}_{k}'] for k in range(7)) * scale:.5g} to "
                 f"{max(found[c][f'{prefix}_{k}'] for k in range(7)) * scale:.5g}" for c in CORNERS]
        print(f"| {label} | " + " | ".join(cells) + " |")
    cells = [f"{max(abs(found[c][f'thr_{j}'] - (j - 3) / 14 * found[c]['vfs']) for j in range(7)) * 1e3:.2f}"
             for c in CORNERS]
    print("| Largest threshold error, ladder and comparator (mV) | " + " | ".join(cells) + " |")


def main(values_csv, limits=ROOT / "signoff/moodsm.limits.toml", own=ROOT / "signoff/moodsm.toml"):
    rows = rows_of(pathlib.Path(limits), pathlib.Path(own))
    found = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in rows:
                raise SystemExit(f"{values_csv}: unknown row {record['row']}")
            where = record["where"].split()
            sampled = "sample" in where
            key = "samples" if sampled else where[0]
            found.setdefault(record["row"], {}).setdefault(key, []).append(float(record["value"]))

    print("| Row | Limit | tt | ss | ff | Mismatch samples (worst of) | View |")
    print("|---|---|---|---|---|---|---|")
    for name, row in rows.items():
        values = found.get(name, {})
        if not values:
            raise SystemExit(f"{values_csv}: row {name} has no value")
        cells = []
        for corner in CORNERS:
            cells.append(f"{worst(row, values[corner]):.4g}" if corner in values else "")
        samples = values.get("samples", [])
        cells.append(f"{worst(row, samples):.4g} ({len(samples)})" if samples else "")
        bench = row["figure"].split(".")[0]
        view = VIEWS.get(bench, "transistors, int1 extracted")
        if row["figure"] in ("dc.model_gap_pct", "harmonics.harmonic_gap_dbc", "harmonics.ntf_gap_db"):
            view = "model against transistors"
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {limit_text(row)} | " + " | ".join(cells) + f" | {view} |")


if __name__ == "__main__":
    if sys.argv[1] == "params":
        parameters(sys.argv[2])
    else:
        main(*sys.argv[1:])
