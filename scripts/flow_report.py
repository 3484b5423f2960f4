#!/usr/bin/env python3
"""Sign-off figures of the routed control logic.

Reads what flow/report.tcl printed and the detailed router's log and DRC report, and prints the
logic_flow figures as `name = value`. A missing report or an unreadable line is an error.
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
          "antenna_violations")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what} not found: {path}")
    return path.read_text()


def one_value(text, key, kind=float):
    """The value on the single line `key value`."""
    found = re.findall(rf"^{key}[ \t]+(\S+)[ \t]*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines '{key} ...' in the timing report, expected one")
    try:
        return kind(found[0])
    except ValueError:
        raise ReportError(f"cannot read '{key} {found[0]}'") from None


def derate_pct(text):
    """The smaller of the early and late derates, in percent, from the written-back SDC lines."""
    early, late = [], []
    for line in re.findall(r"^sdc: (set_timing_derate.*)$", text, re.M):
        words = line.split()
        try:
            value = float(words[-1])
        except ValueError:
            raise ReportError(f"cannot read the derate in {line!r}") from None
        if "-early" in words:
            early.append(value)
        elif "-late" in words:
            late.append(value)
        else:
            raise ReportError(f"derate neither early nor late: {line!r}")
    if not early or not late:
        raise ReportError("the timing report holds no early and late derate")
    return round(100 * min([1 - v for v in early] + [v - 1 for v in late]), 6)


def sections(text):
    """{(check, corner): that section's text}, every check at every corner exactly once."""
    marks = list(re.finditer(r"^==== (\w+)(?: (\w+))?[ \t]*$", text, re.M))
    if not marks or marks[-1].group(1) != "end":
        raise ReportError("the path reports are cut short (no '==== end')")
    found = {}
    for mark, after in zip(marks, marks[1:]):
        key = (mark.group(1), mark.group(2))
        if key[0] not in CHECKS or key[1] not in CORNERS:
            raise ReportError(f"unknown section '==== {mark.group(1)} {mark.group(2)}'")
        if key in found:
            raise ReportError(f"section {key[0]} {key[1]} reported twice")
        found[key] = text[mark.end():after.start()]
    missing = [f"{c} {k}" for k in CORNERS for c in CHECKS if (c, k) not in found]
    if missing:
        raise ReportError("no path report for " + ", ".join(missing))
    return found


def path_slacks(body, check, corner):
    """[(path group, slack in ns)] of the paths in one section."""
    paths = []
    for path in re.split(r"(?m)^(?=Startpoint:)", body)[1:]:
        group = re.findall(r"^Path Group: (.+?)\s*$", path, re.M)
        slack = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", path, re.M)
        if len(group) != 1 or len(slack) != 1:
            raise ReportError(f"a path of the {check} report at {corner} without one group and one slack")
        try:
            paths.append((group[0], float(slack[0])))
        except ValueError:
            raise ReportError(f"cannot read a slack of the {check} report at {corner}") from None
    if not paths:
        raise ReportError(f"no slack in the {check} report at the {corner} corner")
    return paths


def worst_slacks(text):
    """{(check, corner): worst slack in ns} over every path group reported in each section."""
    return {key: min(s for _, s in path_slacks(body, *key)) for key, body in sections(text).items()}


def gating_slacks(text):
    """{(check, corner): slack in ns} of the clock-gating checks' path group."""
    slacks = {}
    for key, body in sections(text).items():
        gating = [s for group, s in path_slacks(body, *key) if group == "gated clock"]
        if not gating:
            raise ReportError(f"no clock-gating path in the {key[0]} report at {key[1]}")
        slacks[key] = min(gating)
    return slacks


def route_drc(log_text, rpt_text):
    """Violations left by the detailed router: its last count, which its report must agree with."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the router's log holds no violation count")
    listed = len(re.findall(r"^violation type:", rpt_text, re.M))
    if listed != int(counts[-1]):
        raise ReportError(f"the router's log counts {counts[-1]} violations, its report lists {listed}")
    return listed


def figures(report_text, route_log_text, drc_text):
    slacks = worst_slacks(report_text)
    gating = gating_slacks(report_text)
    counts = {name: one_value(report_text, name, int) for name in COUNTS}
    drc = route_drc(route_log_text, drc_text)
    out = {"period_ns": one_value(report_text, "clock_period_ns"),
           "derate_pct": derate_pct(report_text)}
    for corner in CORNERS:
        for check in CHECKS:
            out[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]
    for corner in CORNERS:
        for check in CHECKS:
            out[f"gating_{check}_slack_{corner}_ns"] = gating[(check, corner)]
    out["route_drc_violations"] = drc
    out.update(counts)
    out["violations"] = drc + sum(counts.values())
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", required=True, help="output of flow/report.tcl")
    ap.add_argument("--route-log", required=True, help="the detailed router's log (5_2_route.log)")
    ap.add_argument("--drc", required=True, help="the detailed router's DRC report (5_route_drc.rpt)")
    args = ap.parse_args(argv)
    try:
        result = figures(read(args.report, "timing report"), read(args.route_log, "router log"),
                         read(args.drc, "router DRC report"))
    except ReportError as e:
        print(f"flow_report: error: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
