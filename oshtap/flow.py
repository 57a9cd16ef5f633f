"""Figures of the logic's flow, from the reports of one ORFS run of oshtap_ctrl.

Run as `python3 -m oshtap.flow WORK_DIR` after flow/run.sh has run the flow there.
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
PLACE = Path("sky130hd") / "oshtap_ctrl" / "base"

SLACK_LINE = re.compile(r"corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ENTRY_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+"),
)


class FlowError(Exception):
    pass


def worst_slack(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, from the report that flow/report.tcl writes."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unparsed line in the slack report: {line!r}")
        corner, setup, hold = match.groups()
        if corner in found:
            raise FlowError(f"corner {corner} appears twice in the slack report")
        try:
            values = float(setup), float(hold)
        except ValueError:
            raise FlowError(f"slack of corner {corner} is not a number: {line!r}") from None
        # OpenSTA gives an infinite slack where no path is constrained
        if not all(math.isfinite(value) and abs(value) < 1e6 for value in values):
            raise FlowError(f"corner {corner} has no constrained path: {line!r}")
        found[corner] = values
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise FlowError(f"the slack report lacks corners {missing}")
    extra = sorted(set(found) - set(corners))
    if extra:
        raise FlowError(f"the slack report has corners {extra} that the flow does not define")
    return min(found[corner][0] for corner in corners), min(found[corner][1] for corner in corners)


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with its last count in the log."""
    entries = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if not any(pattern.fullmatch(line.rstrip()) for pattern in ENTRY_LINES):
            raise FlowError(f"unparsed line in the router's report: {line!r}")
        if line.startswith("violation type:"):
            entries += 1
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"the router's report holds {entries} violations, its log {counts[-1]}")
    return entries


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    work = Path(work)
    reports = work / "reports" / PLACE
    setup, hold = worst_slack(read(reports / "oshtap_slack.rpt"))
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(work / "logs" / PLACE / "5_2_route.log"))
    return [f"setup_slack_ns = {setup:.4f}", f"hold_slack_ns = {hold:.4f}", f"route_violations = {violations}"]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m oshtap.flow WORK_DIR", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
