#!/usr/bin/env python3
"""Tables of doc/crossed_corners.md from the logs of `make crossed`.

Usage: tools/crossed_tables.py [build/crossed]

Reads the figures that each run printed (NAME = VALUE lines of run.log or command.log under
BENCH.CORNER/spec/) and prints the Markdown tables. A bench or crossing without figures is printed
as "no figures", so a missing run shows in the tables. The limits and criteria are those of the
Criteria section of doc/crossed_corners.md.
"""
import math
import pathlib
import re
import sys

CORNERS = "sf_cold sf_hot fs_cold fs_hot ss_hot ff_lowvdd ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot".split()
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
T_HALF_NS = 31.25


def collect(root):
    """{bench: {run name: {figure: value}}} from every run's log."""
    figures = {}
    for log in sorted(root.glob("*/spec/*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        if values:
            figures.setdefault(log.parent.parent.name, {}).setdefault(log.parent.name, {}).update(values)
    return figures


def f(value, digits=1):
    return f"{value:.{digits}f}"


def status(ok):
    return "met" if ok else "**missed**"


def table(header, rows):
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()


def locked(d):
    rows = []
    for c in CORNERS:
        s1, s2, n = d.get("stab1", {}).get(c), d.get("stab2", {}).get(c), d.get("noise", {}).get(c)
        a, b = d.get("startup", {}).get(c + "_ramp_us_1"), d.get("startup", {}).get(c + "_ramp_us_1000")
        if not (s1 and s2 and n and a and b):
            rows.append([c] + ["no figures"] * 8)
            continue
        ok = (s1["pm_deg"] >= 55 and s1["cm_pm_deg"] >= 45 and s2["pm_deg"] >= 55 and s2["cm_pm_deg"] >= 50
              and n["vn_uvrms"] <= 30 and a["settle_us"] <= 20 and b["settle_us"] <= 20)
        rows.append([c, f(s1["pm_deg"]), f(s1["cm_pm_deg"]), f(s2["pm_deg"]), f(s2["cm_pm_deg"]), f(n["vn_uvrms"]),
                     f(a["settle_us"], 2), f(b["settle_us"], 2), status(ok)])
    table(["Corner", "pm_opamp1 (deg)", "cm_pm_opamp1 (deg)", "pm_opamp2 (deg)", "cm_pm_opamp2 (deg)",
           "noise (uVrms)", "settle, 1 us ramp (us)", "settle, 1 ms ramp (us)", "Status"], rows)


def margins(d):
    rows = []
    for c in CORNERS:
        runs = [d.get(b, {}).get(r) for b, r in (("stab1", c), ("startup", c + "_ramp_us_1"), ("startup", c + "_ramp_us_1000"))]
        if not all(runs):
            rows.append([c] + ["no figures"] * 6)
            continue
        tail = min(min(x["tail1_margin_v"], x["tail2_margin_v"]) for x in runs)
        cmfb = min(min(x["cmtail1_margin_v"], x["cmtail2_margin_v"]) for x in runs)
        s1, st = runs[0], runs[1]
        rows.append([c, f(tail, 3), f(cmfb, 3), f(s1["x1_cm_v"], 3), f(s1["x2_cm_v"], 3), f(st["ib1_ua"], 2), f(st["ib2_ua"], 2)])
    table(["Corner", "Tail margin, least (V)", "CMFB tail margin, least (V)", "x1 common mode (V)",
           "x2 common mode (V)", "ib1 (uA)", "ib2 (uA)"], rows)


def dacsw(d):
    rows = []
    for c in CORNERS:
        x, e = d.get("dacsw", {}).get(c), d.get("dac_edge", {}).get(c)
        if not (x and e):
            rows.append([c] + ["no figures"] * 7)
            continue
        ron = max(x["ron_p_ohm"], x["ron_n_ohm"])
        rows.append([c, f(x["ron_p_ohm"]), f(x["ron_n_ohm"]), f(x["ru1_kohm"]), f(x["ron_ru1_pct"], 3),
                     f(e["charge_aC"], 2), f(e["ckd_delay_ns"], 2),
                     ", ".join(status(ok) for ok in (ron <= 252, x["ron_ru1_pct"] <= 0.1, e["charge_aC"] <= 5,
                                                     e["ckd_delay_ns"] <= 1))])
    table(["Corner", "ron_p (ohm)", "ron_n (ohm)", "Ru1 (kOhm)", "Ron / Ru1 (%)", "Edge charge, largest unit (aC)",
           "ckd to unit current (ns)", "Status (252 ohm, 0.1 %, 5 aC, 1 ns)"], rows)


def clkgen(d):
    names = ("ckc_rise_delay_ns", "ckc_fall_delay_ns", "ckd_rise_delay_ns", "ckd_fall_delay_ns", "break_lead_ns",
             "break_ns", "ckc_rise_ns", "ckc_fall_ns", "ckd_rise_ns", "ckd_fall_ns", "ckm_rise_ns")
    rows = []
    for c in CORNERS:
        k = d.get("clkgen", {}).get(c)
        rows.append([c] + ([f(k[n], 2) for n in names] if k else ["no figures"] * len(names)))
    table(["Corner", "ckc rise delay", "ckc fall delay", "ckd rise delay", "ckd fall delay", "ckm lead on ckd",
           "break", "ckc rise", "ckc fall", "ckd rise", "ckd fall", "ckm rise"], rows)


def ladder(d):
    rows = []
    for c in CORNERS:
        x = d.get("ladder", {}).get(c)
        if not x:
            rows.append([c] + ["no figures"] * 5)
            continue
        taps = [x[f"tap{i}_err_mv"] for i in range(7)]
        worst = max(range(7), key=lambda i: abs(taps[i]))
        rows.append([c, f(min(taps)) + " to " + f(max(taps)), f"t{worst}", f(x["threshold_err_mv"], 2),
                     f(x["static_err_mv"], 3), status(abs(x["tap_err_mv"]) <= 5) + ", " + status(abs(x["threshold_err_mv"]) <= 5)])
    table(["Corner", "Tap errors at the decision (mV)", "Worst tap", "Threshold error, worst (mV)",
           "Static error, worst (mV)", "Status (5 mV tap, 5 mV threshold)"], rows)


def comparator(d):
    rows = []
    for c in CORNERS:
        samples = [d.get("comparator", {}).get(f"{c}_sample_{i}") for i in (1, 2, 3)]
        if not all(samples) or any("offset_rms_mv" not in x or "missed_decisions" not in x for x in samples):
            rows.append([c] + ["no figures"] * 7)
            continue
        rms = [x["offset_rms_mv"] for x in samples]
        pooled = math.sqrt(sum(r * r for r in rms) / 3)
        missed = [int(x["missed_decisions"]) for x in samples]
        timed = all("decision_ns" in x for x in samples)
        decision = max(x["decision_ns"] for x in samples) if timed else math.inf
        shift = max((x["pattern_shift_mv"] for x in samples), key=abs)
        rows.append([c, " / ".join(f(r, 2) for r in rms), f(pooled, 2), f(max(x["offset_max_mv"] for x in samples)),
                     f(shift, 2), " / ".join(str(m) for m in missed), f(decision) if timed else "not printed",
                     ", ".join(status(ok) for ok in (max(rms) <= 5, pooled <= 5, not any(missed), decision <= T_HALF_NS))])
    table(["Corner", "Offset RMS, samples 1 / 2 / 3 (mV)", "Pooled RMS (mV)", "Largest offset (mV)",
           "Pattern shift (mV)", "Missed decisions, samples 1 / 2 / 3", "Decision at 1 mV, worst (ns)",
           "Status (each, pooled, missed, decision)"], rows)


def kick(d):
    rows = []
    for c in CORNERS:
        x = d.get("kick", {}).get(c)
        if not x:
            rows.append([c] + ["no figures"] * 6)
            continue
        clipped = []
        for name in ("", "_buffered"):
            cycles = int(x.get(f"cycles_outside{name}", 0))
            clipped.append(f"{int(x[f'wrong_outside{name}'])} of {cycles}" if cycles else "none")
        kicked, buffered = x["decision_error_mv"], x["decision_error_buffered_mv"]
        rows.append([c, str(int(x["cycles_same"])), f(x["x2_step_mv"]),
                     f"{int(x['wrong_decisions'])} / {int(x['wrong_decisions_buffered'])}", f"{f(kicked)} / {f(buffered)}",
                     " / ".join(clipped), f"{status(kicked <= 5)}, {status(buffered <= 5)}"])
    table(["Corner", "Decisions alike from reset", "x2 step a cycle (mV)", "Wrong decisions, kicked / buffered",
           "Largest error, kicked / buffered (mV)", "Wrong with int2 clipped, kicked / buffered",
           "Status (5 mV: kicked, buffered)"], rows)


def main():
    root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossed")
    d = collect(root)
    if not d:
        raise SystemExit(f"no figures under {root}")
    for title, write in (("Locked rows", locked), ("Operating points", margins), ("Comparator", comparator),
                         ("DAC switch and loop delay", dacsw), ("Clock phases", clkgen), ("Ladder", ladder),
                         ("Kick on int2", kick)):
        print(f"### {title}\n")
        write(d)


if __name__ == "__main__":
    main()
