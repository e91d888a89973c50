"""The model held to recorded transistor runs of the harmonics bench.

The transistor sine takes about 7,500 s of CPU a corner, so CI reruns the model on each recorded
case and checks that the case's digest, taken from the run folder, matches the circuit that CI
signs off.
"""
import hashlib
import json
import pathlib
import re
import runpy
import shutil
import subprocess
import tempfile

from moodsm import blocks, harmonics, measure, model

CORNERS = ("tt", "ss", "ff")
VARIANT_CORNER = "tt"
HARMONIC_GAP_DBC = -85.0     # the model's in-band harmonics against the transistors', as complex amplitudes
NTF_GAP_DB = 2.0             # the model's shaped noise against the transistors', 1 to 4 and 4 to 8 MHz
HARMONIC_DBC = -85.0         # HD2 and HD3 of the transistors
KEYS = ("written_by", "corner", "settle", "digest", "params", "halves")
HALVES = (("half_plain", 1), ("half_inverted", -1))

# DIGEST
PARTS = ("cells", "header", "kit files", "modulator", "decks", "version")
MODULATOR = ("moodsm.spice", "rig.spice")
LOGIC = ("rtl/dwa_core.sv", "rtl/dwa.sv")
INCLUDED = {"header.spice", "cells.spice", *MODULATOR}
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\b(.*)$", re.IGNORECASE)
ABSOLUTE = re.compile(r"(?<![\w.])/(?:[\w.+-]+/)+([\w.+-]+)")
VERSION = re.compile(r"^\*\* (ngspice-\S+)", re.MULTILINE)

# VARIANTS
CASES = model.ROOT / "tests/cases"
VARIANT_MARK = re.compile(r"deliberate cell variant", re.IGNORECASE)


def case_path(corner):
    return CASES / f"harmonics_{corner}.json"


def variant_case_path():
    return CASES / f"harmonics_variant_{VARIANT_CORNER}.json"


def load(path):
    case = json.loads(path.read_text())
    missing = [key for key in KEYS if key not in case]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if [half["sign"] for half in case["halves"]] != [1, -1]:
        raise ValueError(f"{path}: the halves must be the tone plain and inverted")
    if "variant" in case and not isinstance(case["variant"], str):
        raise ValueError(f"{path}: the variant must be the path of its patch")
    return case


def load_variant():
    path = variant_case_path()
    case = load(path)
    if "variant" not in case:
        raise ValueError(f"{path}: a variant case names its patch")
    return case


def cards(text):
    """A SPICE text's cards in one form: continuation lines joined, comments and blank lines
    dropped, in lower case with single spaces, and .ends without its name. signoff writes the
    cells of its cells file in this form's equal, not as xschem wrote them."""
    joined = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and joined:
            joined[-1] += " " + " ".join(words)[1:].strip()
        else:
            joined.append(" ".join(words))
    joined = [" ".join(card.lower().split()) for card in joined]
    return [".ends" if card.startswith(".ends ") else card for card in joined]


def _split(text):
    """A SPICE text's cards outside subcircuits, and its subcircuits, each one text."""
    rest, subcircuits, inside = [], [], None
    for line in cards(text):
        word = line.split()[0]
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
    return rest, subcircuits


def netlist_text(text):
    """A SPICE text's cards(), with its subcircuits in name order, since benches list their cells
    in different orders."""
    rest, subcircuits = _split(text)
    return "\n".join(rest + sorted(subcircuits))


def local_paths(text):
    """The text with every absolute path cut to its file name. The files that a run includes are
    hashed by content, so where the run folder or the tree lay must not count."""
    return ABSOLUTE.sub(r"\1", text)


def _sha(texts):
    whole = hashlib.sha256()
    for text in texts:
        whole.update(text.encode())
        whole.update(b"\0")
    return whole.hexdigest()


def _read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text()


def _included(line):
    """The file and section that a .include or a two-word .lib line reads, or None."""
    match = INCLUDE.match(line)
    if not match:
        return None
    words = [word.strip("\"'") for word in match[2].split()]
    if match[1].lower() == "lib":
        return (words[0], words[1]) if len(words) == 2 else None
    if len(words) != 1:
        raise ValueError(f"can't read the include line {line.strip()!r}")
    return words[0], None


def _section(text, name):
    """The lines of a library's section."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == name:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".endl":
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"the library holds no section {name}")


def header_cards(header):
    """The header's lines other than its includes, comments and blanks: the corner's temperature,
    parameters and options."""
    cards = []
    for line in _read(header).splitlines():
        if line.strip() and not line.lstrip().startswith("*") and _included(line) is None:
            cards.append(" ".join(line.split()))
    return cards


def kit_files(header):
    """sha256 of the content of every file that the header includes, and of every file that those
    include in turn (nested paths are relative to the including file), in reading order. A
    library's section counts by its name and its own includes."""
    hashes, seen = [], set()

    def visit(path, section):
        if not path.is_file():
            raise ValueError(f"{path}, which {header} includes, is missing")
        if (path.resolve(), section) in seen:
            return
        seen.add((path.resolve(), section))
        data = path.read_bytes()
        hashes.append(hashlib.sha256(data).hexdigest() + (f" {section}" if section else ""))
        text = data.decode(errors="replace")
        for line in _section(text, section) if section else text.splitlines():
            found = _included(line)
            if found:
                visit(path.parent / found[0], found[1])

    for line in _read(header).splitlines():
        found = _included(line)
        if found:
            visit(pathlib.Path(header).parent / found[0], found[1])
    if not hashes:
        raise ValueError(f"{header} includes no model file")
    return hashes


def printed_version(text, where):
    found = VERSION.search(text)
    if not found:
        raise ValueError(f"{where} does not print the simulator's version")
    return found[1]


def run_version(folder):
    """The simulator's version as both halves' logs printed it."""
    versions = {printed_version(_read(folder / f"{name}.log"), f"{name}.log") for name, _ in HALVES}
    if len(versions) != 1:
        raise ValueError(f"{folder}: the halves ran on different simulators ({', '.join(sorted(versions))})")
    return versions.pop()


def installed_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise ValueError("ngspice is not installed") from None
    return printed_version(done.stdout, "ngspice -v")


def digest(folder, version):
    """The digest of a harmonics run folder, a sha256 for each part of PARTS but the simulator's
    version, which is kept as printed. The decks are taken as run, and each file that they
    include must be one of the folder's own, so that every part of the circuit is hashed here."""
    folder = pathlib.Path(folder)
    decks = [f"{half}.sp" for half, _ in HALVES]
    texts = {name: local_paths(_read(folder / name)) for name in decks + [*MODULATOR, "cells.spice"]}
    for name, text in texts.items():
        for line in text.splitlines():
            found = _included(line)
            if found and (name not in decks or found[1] or found[0] not in INCLUDED):
                raise ValueError(f"{name} includes {found[0]}, which the digest does not cover")
    modulator = [netlist_text(texts[name]) for name in MODULATOR]
    modulator += [_read(folder / pathlib.Path(source).name) for source in LOGIC]
    return {
        "cells": _sha([netlist_text(texts["cells.spice"])]),
        "header": _sha(header_cards(folder / "header.spice")),
        "kit files": _sha(kit_files(folder / "header.spice")),
        "modulator": _sha(modulator),
        "decks": _sha([netlist_text(texts[name]) for name in decks]),
        "version": version,
    }


def run_digest(folder):
    """digest() of a run folder, with the version that its logs printed."""
    return digest(folder, run_version(pathlib.Path(folder)))


def _header_parameter(header, name):
    for card in header_cards(header):
        words = card.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] == name:
            return words[2]
    raise ValueError(f"{header} sets no {name}")


def tree_digest(cells, header, version):
    """digest() of the run that the harmonics bench would make of this tree at the corner of a
    header, with a cells text: the decks are written by the bench's own code in a scratch
    folder."""
    bench = runpy.run_path(str(model.ROOT / "benches/harmonics.py"))
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        (folder / "cells.spice").write_text(cells)
        shutil.copyfile(header, folder / "header.spice")
        fclk = float(_header_parameter(folder / "header.spice", "fclk"))
        env = {"fclk": str(fclk), "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice")}
        frequency = bench["TONE_BIN"] * fclk / bench["TONE_POINTS"]
        for name, sign in HALVES:
            bench["transistor_deck"](env, folder, frequency, bench["SETTLE"] + bench["HALF_RECORD"], name, sign)
        return digest(folder, version)


def differing_parts(recorded, current):
    """The parts of PARTS in which a case's digest differs from the current one. A digest of
    another form differs in every part."""
    if not isinstance(recorded, dict) or set(recorded) != set(PARTS):
        return list(PARTS)
    return [part for part in PARTS if recorded[part] != current[part]]


# VARIANTS
def variant_patch(name, cases=CASES):
    """The path of a cell-variant patch, checked: it lies in tests/cases, its first lines say that
    it is a deliberate cell variant, and it changes files of cells/ only, which a copy of the tree
    netlists again."""
    path = (model.ROOT / name).resolve()
    if path.parent != pathlib.Path(cases).resolve() or path.suffix != ".patch":
        raise ValueError(f"{name}: a cell variant is a .patch in tests/cases")
    text = _read(path)
    if not VARIANT_MARK.search("\n".join(text.splitlines()[:10])):
        raise ValueError(f"{name} must say in its first lines that it is a deliberate cell variant")
    changed = [line[4:].split("\t")[0].strip() for line in text.splitlines() if line.startswith(("--- ", "+++ "))]
    changed = {re.sub(r"^[ab]/", "", path) for path in changed if path != "/dev/null"}
    if not changed:
        raise ValueError(f"{name} changes no file")
    outside = sorted(path for path in changed if not re.fullmatch(r"cells/[\w.-]+\.(sch|sym)", path))
    if outside:
        raise ValueError(f"{name} changes {', '.join(outside)}; a cell variant changes schematics and symbols "
                         "in cells/ only")
    return path


def apply_variant(patch, tree):
    """Applies a cell-variant patch to a copy of the tree, with no fuzz."""
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-F0", "--no-backup-if-mismatch", "-i", str(patch)],
                          cwd=tree, capture_output=True, text=True)
    if done.returncode != 0:
        raise ValueError(f"{patch.name} does not apply: {(done.stdout + done.stderr).strip()}")


def swap_cells(cells, plain, patched):
    """A cells text as signoff assembles it, with the subcircuits of each plain schematic netlist
    replaced by those of its patched one. plain and patched map a cell to its netlist text."""
    rest, subcircuits = _split(cells)
    for cell in sorted(set(plain) | set(patched)):
        before = _split(plain.get(cell, ""))[1]
        after = _split(patched.get(cell, ""))[1]
        if _split(plain.get(cell, ""))[0] != _split(patched.get(cell, ""))[0]:
            raise ValueError(f"the variant changes lines of {cell} outside its subcircuits")
        if sorted(before) == sorted(after):
            continue
        for subcircuit in before:
            if subcircuit not in subcircuits:
                raise ValueError(f"the cells file does not hold {cell} as its schematic netlist gives it "
                                 "(a cell from its layout needs extraction, which the variant check does not do)")
            subcircuits.remove(subcircuit)
        subcircuits += after
    return "\n".join(rest + sorted(subcircuits))


def variant_cells(cells, patch):
    """The cells text of the circuit with a cell variant: cells/ and the Makefile are copied to a
    scratch folder, patched and netlisted by make netlist, and each cell whose netlist changed is
    swapped in for this tree's (build/netlist)."""
    patch = variant_patch(patch)
    with tempfile.TemporaryDirectory() as scratch:
        tree = pathlib.Path(scratch)
        shutil.copytree(model.ROOT / "cells", tree / "cells")
        shutil.copyfile(model.ROOT / "Makefile", tree / "Makefile")
        apply_variant(patch, tree)
        done = subprocess.run(["make", "--no-print-directory", "netlist"], cwd=tree, capture_output=True, text=True)
        if done.returncode != 0:
            output = (done.stdout + done.stderr).strip()
            raise ValueError(f"make netlist failed on the variant {patch.name}: {output[-800:]}")
        patched = {path.stem: path.read_text() for path in (tree / "build/netlist").glob("*.spice")}
        plain = {}
        for cell in patched:
            path = model.ROOT / "build/netlist" / f"{cell}.spice"
            if not path.is_file():
                raise ValueError(f"{path} is missing; run make netlist")
            plain[cell] = path.read_text()
    return swap_cells(cells, plain, patched)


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
