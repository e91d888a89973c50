import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def environment(*names):
    """Bench settings from signoff's SIGNOFF_* variables; a missing one is an error."""
    values = {}
    for name in names:
        key = "SIGNOFF_" + name.upper()
        if not os.environ.get(key):
            raise SystemExit(f"{key} is not set")
        values[name] = os.environ[key]
    return values


def mismatch(header):
    """Whether signoff's header for this run draws device mismatch (a sample, not a corner)."""
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] == "MC_MM_SWITCH":
            if words[2] not in ("0", "1"):
                raise ValueError(f"{header}: MC_MM_SWITCH is {words[2]}, not 0 or 1")
            return words[2] == "1"
    raise ValueError(f"{header} does not set MC_MM_SWITCH")


def localise(source, folder):
    """Copy of a SPICE file with $ROOT replaced, as signoff does for decks."""
    text = (ROOT / source).read_text().replace("$ROOT", str(ROOT))
    target = pathlib.Path(folder) / pathlib.Path(source).name
    target.write_text(text)
    return target


def ngspice(deck, log):
    """Runs one deck in batch mode in its own folder; any error stops the bench."""
    deck = pathlib.Path(deck)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = pathlib.Path(log).read_text()
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or failed or "simulation(s) aborted" in text:
        raise SystemExit(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    return text


def measured(text, name):
    """Value of a meas or echo line 'name = number' in an ngspice log."""
    for line in text.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0].lower() == name.lower() and parts[1] == "=":
            try:
                return float(parts[2])
            except ValueError:
                break
    raise SystemExit(f"no value for {name} in the ngspice log")
