"""Worst slack and route violations of a finished OpenROAD flow run.

Slack comes from corner_slack.txt (one line per check and corner, written by
flow/corner_slack.tcl) and must agree with the worst slack in 6_report.json.
The violation count is the last one in the detailed router's log and must equal
the number of violations listed in 5_route_drc.rpt.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CHECKS = ("setup", "hold")

# OpenSTA reports an unconstrained design with slacks near 1e30
LARGEST_SLACK_NS = 1e3

# 6_report.json keeps six significant figures
AGREEMENT_NS = 0.005


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def corner_slacks(text, corners):
    """{(check, corner): slack in ns} with every check at every corner."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CHECKS:
            raise FlowError(f"line {number} of the slack report is not 'check corner slack': {line!r}")
        check, corner, value = fields
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"line {number} of the slack report: {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise FlowError(f"{check} slack {value} at {corner}: no constrained path")
        if (check, corner) in slacks:
            raise FlowError(f"{check} slack at {corner} given twice")
        slacks[(check, corner)] = slack
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS if (check, corner) not in slacks]
    if missing:
        raise FlowError("the slack report lacks " + ", ".join(missing))
    return slacks


def worst(slacks, check):
    return min(slack for (name, _), slack in slacks.items() if name == check)


def report_slacks(text):
    """(setup, hold) worst slack from 6_report.json."""
    try:
        metrics = json.loads(text)
        return tuple(float(metrics[f"finish__timing__{check}__ws"]) for check in CHECKS)
    except (ValueError, TypeError, KeyError) as error:
        raise FlowError(f"6_report.json has no worst slack: {error}") from None


def route_violations(log_text, drc_text):
    """Violations left by the detailed router, checked against its DRC report."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("the route log has no violation count")
    count = int(counts[-1])
    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the route log counts {count} violations and 5_route_drc.rpt lists {listed}")
    return count


def figures(reports, logs, corners):
    reports, logs = Path(reports), Path(logs)
    slacks = corner_slacks(read_text(reports / "corner_slack.txt"), corners)
    setup, hold = worst(slacks, "setup"), worst(slacks, "hold")
    for check, ours, theirs in zip(CHECKS, (setup, hold), report_slacks(read_text(logs / "6_report.json"))):
        if abs(ours - theirs) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {ours:.4f} ns differs from 6_report.json's {theirs:.4f} ns")
    violations = route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))
    return setup, hold, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reports", help="the run's reports folder")
    parser.add_argument("logs", help="the run's logs folder")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)
    try:
        setup, hold, violations = figures(args.reports, args.logs, args.corners)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
