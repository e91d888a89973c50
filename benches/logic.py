#!/usr/bin/env python3
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import run  # noqa: E402

RTL = run.ROOT / "rtl/dwa_core.sv"
BENCH = run.ROOT / "logic/dwa_tb.cpp"
RESET_TEST = run.ROOT / "logic/dwa_reset_tb.sv"


def step(command, log, folder):
    """Runs one build or simulation step with its output in log; a non-zero exit stops the bench."""
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SystemExit(f"{command[0]} did not start: {error}")
    if result.returncode != 0:
        raise SystemExit(f"{command[0]} failed (exit {result.returncode}); see {log}")
    return pathlib.Path(log).read_text()


def count(text, name, log):
    """The whole number on the single 'name = N' line of a log."""
    values = re.findall(rf"^{name} = (.*)$", text, flags=re.MULTILINE)
    if len(values) != 1 or not values[0].strip().isdigit():
        raise SystemExit(f"no single line '{name} = N' in {log}")
    return int(values[0])


def main():
    folder = pathlib.Path(run.environment("dir")["dir"]).resolve() / "logic"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # VERILATOR BENCH
    # Lint warnings are kept in the build log and stop nothing, because make logic lints the RTL
    # with warnings fatal, and a warning must not hide a functional failure here.
    build = folder / "verilator"
    step(["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "-Wno-fatal",
          "--top-module", "dwa_core", "--Mdir", str(build), "-o", "dwa_tb", str(RTL), str(BENCH)],
         folder / "verilator.log", folder)
    log = folder / "bench.log"
    text = step([str(build / "dwa_tb")], log, folder)
    checks = count(text, "checks", log)
    failures = count(text, "failures", log)
    if checks == 0:
        raise SystemExit(f"the Verilator bench made no check; see {log}")

    # ICARUS RESET TEST
    # The outputs must be unknown before the first reset edge, or the test shows nothing. Its
    # errors in the reset pattern count as failures of the bench.
    image = folder / "reset.vvp"
    step(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RESET_TEST), str(RTL)],
         folder / "iverilog.log", folder)
    log = folder / "reset.log"
    text = step(["vvp", "-n", str(image)], log, folder)
    start = count(text, "start_unknowns", log)
    samples = count(text, "reset_samples", log)
    unknowns = count(text, "reset_unknowns", log)
    pattern_errors = count(text, "reset_pattern_errors", log)
    if samples == 0 or start == 0:
        raise SystemExit(f"the reset test sampled nothing or started from known outputs; see {log}")

    print(f"failures = {failures + pattern_errors}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
