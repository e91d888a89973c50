#!/usr/bin/env python3
import pathlib
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from moodsm import run  # noqa: E402

WORK = run.ROOT / "build/flow"
REPORTS = WORK / "reports/sky130hd/dwa_core/base"
LOGS = WORK / "logs/sky130hd/dwa_core/base"
CHECK_NAMES = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
               "select_path_slow_ns", "unrouted_nets", "antenna_nets", "cells", "cell_area_um2"]
COUNTS = ["unrouted_nets", "antenna_nets", "cells"]


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    return path.read_text()


def check_figures(text):
    """Figures of check.tcl's report, each 'name = number' exactly once, counts whole and not negative."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) in figures:
            raise SystemExit(f"garbled line in the check report: {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SystemExit(f"no number in the check report's line {line!r}")
    missing = [name for name in CHECK_NAMES if name not in figures]
    if missing:
        raise SystemExit(f"the check report lacks {', '.join(missing)}")
    for name in CHECK_NAMES:
        if figures[name] != figures[name] or abs(figures[name]) == float("inf"):
            raise SystemExit(f"{name} is not a finite number")
    for name in COUNTS:
        if figures[name] < 0 or figures[name] != int(figures[name]):
            raise SystemExit(f"{name} = {figures[name]} is not a count")
    if figures["select_path_slow_ns"] <= 0:
        raise SystemExit(f"select_path_slow_ns = {figures['select_path_slow_ns']} is not a path delay")
    return figures


def route_drc(report, log):
    """Violations in the detailed router's final report, which must agree with the last count in its log."""
    listed = len(re.findall(r"^violation type:", report, flags=re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, flags=re.MULTILINE)
    if not counts:
        raise SystemExit("the route log gives no count of violations")
    if int(counts[-1]) != listed:
        raise SystemExit(f"the route report lists {listed} violations and its log counts {counts[-1]}")
    return listed


def summary(figures, drc):
    """The bench's figures: worst setup and hold slack over both corners, every violation, and the
    longest path from therm to sel at slow."""
    return {
        "setup_slack_ns": min(figures["setup_slack_slow_ns"], figures["setup_slack_fast_ns"]),
        "hold_slack_ns": min(figures["hold_slack_slow_ns"], figures["hold_slack_fast_ns"]),
        "violations": drc + int(figures["antenna_nets"]) + int(figures["unrouted_nets"]),
        "select_path_ns": figures["select_path_slow_ns"],
    }


def main():
    folder = pathlib.Path(run.environment("dir")["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # FLOW
    start = time.monotonic()
    with open(folder / "flow.log", "w") as handle:
        flow = subprocess.run(["bash", str(run.ROOT / "flow/run.sh")], cwd=run.ROOT,
                              stdout=handle, stderr=subprocess.STDOUT)
    if flow.returncode != 0:
        raise SystemExit(f"flow/run.sh failed (exit {flow.returncode}); see {folder / 'flow.log'}")
    wall = time.monotonic() - start
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu.ru_utime + cpu.ru_stime

    # FIGURES
    figures = check_figures(read(WORK / "check.rpt"))
    drc = route_drc(read(REPORTS / "5_route_drc.rpt"), read(LOGS / "5_2_route.log"))
    bench = summary(figures, drc)

    details = [f"{name} = {figures[name]:g}" for name in CHECK_NAMES]
    details += [f"route_drc = {drc}", f"wall_s = {wall:.0f}", f"cpu_s = {cpu:.0f}"]
    (folder / "flow_figures.txt").write_text("\n".join(details) + "\n")

    print(f"setup_slack_ns = {bench['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {bench['hold_slack_ns']:.4f}")
    print(f"violations = {bench['violations']}")
    print(f"select_path_ns = {bench['select_path_ns']:.4f}")


if __name__ == "__main__":
    main()
