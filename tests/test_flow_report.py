"""Tests of scripts/flow_report.py, the logic flow's figures."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow_report  # noqa: E402

REPORT = (CASES / "flow_report.txt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def test_known_answers():
    got = flow_report.figures(REPORT, ROUTE_LOG, DRC)
    assert got["period_ns"] == 2.5
    assert got["derate_pct"] == 5.0
    assert got["setup_slack_slow_ns"] == 0.0682
    assert got["hold_slack_slow_ns"] == 0.3545
    assert got["setup_slack_fast_ns"] == -0.0150
    assert got["hold_slack_fast_ns"] == 0.1122
    assert got["gating_setup_slack_slow_ns"] == 0.1701
    assert got["gating_hold_slack_slow_ns"] == 2.9631
    assert got["gating_setup_slack_fast_ns"] == 0.7809
    assert got["gating_hold_slack_fast_ns"] == 2.6573
    assert got["route_drc_violations"] == 1
    assert got["antenna_violations"] == 2
    assert got["max_capacitance_violations"] == 1
    assert got["violations"] == 4


def test_worst_slack_in_either_order():
    # Reverse the three paths of each section: the worst is still picked
    sections = re.split(r"(?m)^(?===== )", REPORT)
    flipped = []
    for part in sections:
        paths = re.split(r"(?m)^(?=Startpoint:)", part)
        flipped.append(paths[0] + "".join(reversed(paths[1:])))
    text = "".join(flipped)
    assert text != REPORT
    got = flow_report.figures(text, ROUTE_LOG, DRC)
    assert got["setup_slack_slow_ns"] == 0.0682
    assert got["setup_slack_fast_ns"] == -0.0150


def test_gating_slack_is_its_own_group():
    # A worse clk path leaves the gating figure alone; a worse gating path moves only it
    text = REPORT.replace("  0.0682   slack (MET)", " -0.3000   slack (VIOLATED)")
    got = flow_report.figures(text, ROUTE_LOG, DRC)
    assert got["setup_slack_slow_ns"] == -0.3 and got["gating_setup_slack_slow_ns"] == 0.1701
    text = REPORT.replace("  0.1701   slack (MET)", " -0.0400   slack (VIOLATED)")
    got = flow_report.figures(text, ROUTE_LOG, DRC)
    assert got["gating_setup_slack_slow_ns"] == -0.04 and got["setup_slack_slow_ns"] == -0.04
    assert got["gating_setup_slack_fast_ns"] == 0.7809


def test_gating_slack_worst_in_either_order():
    # Two gating paths in one section, in both orders: the smaller is taken
    start = REPORT.index("==== setup slow")
    body = REPORT[start:REPORT.index("==== hold slow")]
    paths = re.split(r"(?m)^(?=Startpoint:)", body)
    gating = next(p for p in paths if "Path Group: gated clock" in p)
    second = gating.replace("  0.1701   slack (MET)", "  0.0900   slack (MET)")
    for extra in (gating + second, second + gating):
        text = REPORT.replace(gating, extra)
        assert flow_report.figures(text, ROUTE_LOG, DRC)["gating_setup_slack_slow_ns"] == 0.09


def test_missing_gating_group_fails():
    text = REPORT.replace("Path Group: gated clock", "Path Group: clk")
    with pytest.raises(flow_report.ReportError, match="no clock-gating path in the setup report at slow"):
        flow_report.figures(text, ROUTE_LOG, DRC)


def test_path_without_group_fails():
    text = REPORT.replace("Path Group: asynchronous\n", "", 1)
    with pytest.raises(flow_report.ReportError, match="without one group and one slack"):
        flow_report.figures(text, ROUTE_LOG, DRC)


def test_sections_are_not_mixed_up():
    # Setup and hold of one corner swapped in the report swap the figures too
    text = REPORT.replace("==== setup slow", "==== tmp").replace("==== hold slow", "==== setup slow") \
        .replace("==== tmp", "==== hold slow")
    got = flow_report.figures(text, ROUTE_LOG, DRC)
    assert got["setup_slack_slow_ns"] == 0.3545 and got["hold_slack_slow_ns"] == 0.0682
    assert got["gating_setup_slack_slow_ns"] == 2.9631 and got["gating_hold_slack_slow_ns"] == 0.1701


@pytest.mark.parametrize("early, late, pct", [("0.9700", "1.0500", 3.0), ("0.9500", "1.0200", 2.0),
                                              ("1.0000", "1.0500", 0.0)])
def test_derate_is_the_smaller_side(early, late, pct):
    text = REPORT.replace("-early 0.9500", f"-early {early}").replace("-late 1.0500", f"-late {late}")
    assert flow_report.figures(text, ROUTE_LOG, DRC)["derate_pct"] == pct


@pytest.mark.parametrize("edit, message", [
    (("sdc: set_timing_derate -late 1.0500\n", ""), "no early and late derate"),
    (("-late 1.0500", "-late 1.05x"), "cannot read the derate"),
    (("clock_period_ns 2.500000\n", ""), "0 lines 'clock_period_ns"),
    (("clock_period_ns 2.500000", "clock_period_ns 2.5ns"), "cannot read 'clock_period_ns"),
    (("antenna_violations 2\n", ""), "0 lines 'antenna_violations"),
    (("max_slew_violations 0\n", "max_slew_violations 0\nmax_slew_violations 3\n"), "2 lines 'max_slew"),
    (("==== end\n", ""), "cut short"),
    (("==== hold fast\n", "==== hold fest\n"), "unknown section"),
    (("  0.0682   slack (MET)", "  0.06x2   slack (MET)"), "cannot read a slack"),
])
def test_garbled_report_fails(edit, message):
    text = REPORT.replace(*edit)
    assert text != REPORT
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.figures(text, ROUTE_LOG, DRC)


def test_section_without_slack_fails():
    start = REPORT.index("==== hold fast")
    end = REPORT.index("==== end")
    text = REPORT[:start] + "==== hold fast\nNo paths found.\n" + REPORT[end:]
    with pytest.raises(flow_report.ReportError, match="no slack in the hold report at the fast"):
        flow_report.figures(text, ROUTE_LOG, DRC)


def test_missing_section_fails():
    start = REPORT.index("==== hold fast")
    end = REPORT.index("==== end")
    with pytest.raises(flow_report.ReportError, match="no path report for hold fast"):
        flow_report.figures(REPORT[:start] + REPORT[end:], ROUTE_LOG, DRC)


def test_router_log_and_report_must_agree():
    with pytest.raises(flow_report.ReportError, match="counts 1 violations, its report lists 0"):
        flow_report.figures(REPORT, ROUTE_LOG, "")
    with pytest.raises(flow_report.ReportError, match="no violation count"):
        flow_report.figures(REPORT, "[INFO DRT-0195] Start 1st optimization iteration.\n", DRC)
    clean = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_report.figures(REPORT, clean, "")["route_drc_violations"] == 0


def test_command_line_prints_figures_or_fails(tmp_path):
    script = ROOT / "scripts" / "flow_report.py"
    args = [sys.executable, script, "--report", CASES / "flow_report.txt",
            "--route-log", CASES / "flow_route.log", "--drc", CASES / "flow_route_drc.rpt"]
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode == 0
    assert "setup_slack_fast_ns = -0.0150" in r.stdout and "violations = 4" in r.stdout
    assert "gating_setup_slack_slow_ns = 0.1701" in r.stdout
    r = subprocess.run(args[:-1] + [tmp_path / "absent.rpt"], capture_output=True, text=True)
    assert r.returncode != 0 and "not found" in r.stderr and "=" not in r.stdout
