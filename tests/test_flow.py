import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CHECK = """setup_slack_slow_ns = 0.1232
hold_slack_slow_ns = 1.1171
setup_slack_fast_ns = 1.0260
hold_slack_fast_ns = 0.3971
select_path_slow_ns = 7.3674
unrouted_nets = 1
antenna_nets = 3
cells = 143
cell_area_um2 = 1267.5
"""

# four entries as drt::check_drc writes them, from a copy of the layout with a buffer moved onto a register
DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:_000_ inst:output9
\tbbox = (51.5100, 44.4550) - (51.6650, 44.5850) on Layer li1
violation type: Short
\tsrcs: net:_000_ inst:output9
\tbbox = (51.5100, 44.2850) - (51.6550, 44.4050) on Layer li1
violation type: Min Area
\tsrcs: net:net9
\tbbox = (61.3250, 47.6850) - (61.4950, 47.8550) on Layer li1
violation type: Min Area
\tsrcs: net:dout[0]
\tbbox = (64.0850, 47.3450) - (64.2550, 47.5150) on Layer li1
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 20.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


# CHECK REPORT
def test_check_figures_reads_every_name():
    figures = flow.check_figures(CHECK)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.1232)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.3971)
    assert figures["antenna_nets"] == 3
    assert figures["cell_area_um2"] == pytest.approx(1267.5)
    assert figures["select_path_slow_ns"] == pytest.approx(7.3674)


@pytest.mark.parametrize("text", [
    "",
    CHECK.replace("antenna_nets = 3\n", ""),
    CHECK.replace("hold_slack_fast_ns = 0.3971", "hold_slack_fast_ns = INF ns"),
    CHECK.replace("0.3971", "nan"),
    CHECK.replace("0.3971", "-inf"),
    CHECK.replace("0.3971", "0.39x"),
    CHECK.replace("unrouted_nets = 1", "unrouted_nets = -1"),
    CHECK.replace("unrouted_nets = 1", "unrouted_nets = 1.5"),
    CHECK.replace("select_path_slow_ns = 7.3674\n", ""),
    CHECK.replace("7.3674", "0"),
    CHECK.replace("7.3674", "-7.3674"),
    CHECK + "cells = 143\n",
    CHECK + "Error: something\n",
])
def test_check_figures_rejects_garbled_reports(text):
    with pytest.raises(SystemExit):
        flow.check_figures(text)


# ROUTE DRC
def test_route_drc_counts_report_entries():
    assert flow.route_drc(DRC_REPORT, ROUTE_LOG.format(last=4)) == 4
    assert flow.route_drc("", ROUTE_LOG.format(last=0)) == 0


@pytest.mark.parametrize("report, log", [
    (DRC_REPORT, ROUTE_LOG.format(last=0)),
    ("", ROUTE_LOG.format(last=4)),
    (DRC_REPORT, "[INFO DRT-0198] Complete detail routing.\n"),
    ("", ""),
])
def test_route_drc_rejects_disagreement_and_missing_counts(report, log):
    with pytest.raises(SystemExit):
        flow.route_drc(report, log)


def test_read_fails_on_a_missing_report(tmp_path):
    with pytest.raises(SystemExit):
        flow.read(tmp_path / "5_route_drc.rpt")


# SUMMARY
@pytest.mark.parametrize("slow, fast", [(0.12, 1.03), (1.03, 0.12), (-0.2, 0.5), (0.5, -0.2)])
def test_summary_takes_the_worst_corner_in_either_order(slow, fast):
    figures = flow.check_figures(CHECK)
    figures.update(setup_slack_slow_ns=slow, setup_slack_fast_ns=fast, hold_slack_slow_ns=fast, hold_slack_fast_ns=slow)
    bench = flow.summary(figures, 0)
    assert bench["setup_slack_ns"] == min(slow, fast)
    assert bench["hold_slack_ns"] == min(slow, fast)


def test_summary_passes_the_select_path_on():
    assert flow.summary(flow.check_figures(CHECK), 0)["select_path_ns"] == pytest.approx(7.3674)


def test_summary_adds_every_kind_of_violation():
    assert flow.summary(flow.check_figures(CHECK), 2)["violations"] == 2 + 3 + 1
    clean = flow.check_figures(CHECK.replace("unrouted_nets = 1", "unrouted_nets = 0").replace("antenna_nets = 3", "antenna_nets = 0"))
    assert flow.summary(clean, 0)["violations"] == 0
