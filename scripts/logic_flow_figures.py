#!/usr/bin/env python3
"""Violations and slack of the select logic's OpenROAD run, from the flow's reports."""

import argparse
import re
import sys

CORNERS = ("slow", "fast")


class FlowReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from error


def drc_count(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = len(re.findall(r"^violation type:", text, flags=re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowReportError("the DRC report lists no violation in a form that is known")
    return count


def last_count(text, pattern, what):
    """The number in the last log line that matches pattern, which has one group."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FlowReportError(f"the routing log has no line with {what}")
    return int(found[-1])


def route_figures(drc_text, log_text):
    drc = drc_count(drc_text)
    logged = last_count(log_text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        "the router's violation count")
    if drc != logged:
        raise FlowReportError(f"the DRC report lists {drc} violations, the routing log {logged}")
    antenna = last_count(log_text, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                         "the antenna check's net count")
    return drc, antenna


def corner_slack(text):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise FlowReportError(f"unread line in the slack report: {line.strip()!r}")
        slack[(match.group(1), match.group(2))] = float(match.group(3))
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in ("setup", "hold")
               if (corner, kind) not in slack]
    if missing:
        raise FlowReportError("the slack report lacks " + ", ".join(missing))
    setup = min(slack[(corner, "setup")] for corner in CORNERS)
    hold = min(slack[(corner, "hold")] for corner in CORNERS)
    return setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed routing step's log")
    parser.add_argument("--slack", required=True, help="the corner slack report of the final step")
    args = parser.parse_args(argv)

    try:
        drc, antenna = route_figures(read(args.drc), read(args.route_log))
        setup, hold = corner_slack(read(args.slack))
    except FlowReportError as error:
        print(f"logic_flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
