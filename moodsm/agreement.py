"""The model held to a recorded transistor run of the harmonics bench.

The harmonics bench's transistor sine takes about 7,500 s of CPU a corner, so CI does not rerun
it. `make harmonics-corners` runs it, and tools/record_harmonics_case.py keeps each corner's
transistor codes and block-run parameters in tests/cases/harmonics_CORNER.json, with a digest of
the netlist that the run simulated. CI reruns the model on those parameters and stimulus, compares
it with the recorded codes, and checks that the digest still matches the circuit that it signs
off, so that a changed circuit cannot be judged by an old run.
"""
import hashlib
import json

from moodsm import blocks, harmonics, measure, model

CORNERS = ("tt", "ss", "ff")
HARMONIC_GAP_DBC = -85.0     # the model's in-band harmonics against the transistors'
NTF_GAP_DB = 2.0             # the model's shaped noise against the transistors', 1 to 4 and 4 to 8 MHz
HARMONIC_DBC = -85.0         # HD2 and HD3 of the transistors
KEYS = ("written_by", "corner", "settle", "digest", "params", "halves")


def case_path(corner):
    return model.ROOT / "tests/cases" / f"harmonics_{corner}.json"


def load(path):
    case = json.loads(path.read_text())
    missing = [key for key in KEYS if key not in case]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if [half["sign"] for half in case["halves"]] != [1, -1]:
        raise ValueError(f"{path}: the halves must be the tone plain and inverted")
    return case


def netlist_text(text):
    """A SPICE text without its comment and blank lines, which carry titles and no circuit, and
    with its subcircuits in name order, since benches list their cells in different orders."""
    lines = [line.rstrip() for line in text.splitlines()]
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    rest, subcircuits, inside = [], [], None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = [line]
        elif inside is not None:
            inside.append(line)
            if word == ".ends":
                subcircuits.append("\n".join(inside))
                inside = None
        else:
            rest.append(line)
    if inside is not None:
        raise ValueError("a subcircuit has no .ends")
    return "\n".join(rest + sorted(subcircuits))


SOURCES = ("netlist/moodsm.spice", "benches/rig.spice", "rtl/dwa_core.sv", "rtl/dwa.sv")


def digest(cells, deck):
    """sha256 of the circuit that a harmonics run simulates: the cells as signoff assembles them,
    the modulator, the bench rig, the rotation logic and the bench's deck template."""
    whole = hashlib.sha256()
    for text in [cells] + [(model.ROOT / source).read_text() for source in SOURCES] + [deck]:
        whole.update(netlist_text(text).encode())
        whole.update(b"\0")
    return whole.hexdigest()


def compare(case, folder):
    """The recorded transistor halves against the model's on the case's parameters: a
    harmonics.Comparison, transistors first."""
    params = case["params"]
    frequency, fclk = float(params["u_freq"]), float(params["fclk"])
    measured, modelled = [], []
    for half in case["halves"]:
        start = 0.0 if half["sign"] > 0 else fclk / frequency / 2
        record, _ = model.run({**params, "u_amp": half["sign"] * abs(float(params["u_amp"]))}, folder,
                              f"{case['corner']}_{half['name']}")
        codes = record.codes[model.RESET_CYCLES + case["settle"]:]
        if len(codes) != len(half["codes"]):
            raise ValueError(f"the model gave {len(codes)} codes where the run recorded {len(half['codes'])}")
        measured.append(harmonics.Segment(measure.code_to_fs(half["codes"]), start))
        modelled.append(harmonics.Segment(measure.code_to_fs(codes), start))
    return harmonics.compare(measured, modelled, frequency, fclk, blocks.BAND)
