#!/usr/bin/env python3
"""The flow bench's three figures, read from the OpenROAD flow's own reports.

    python3 flow/flow_figures.py WORK_HOME

WORK_HOME is the flow's work folder (build/flow). Two files of the run are read:

  reports/ihp-sg13g2/davit_logic/base/6_corner_slack.rpt
      written inside the final report's OpenROAD process by flow/corner_slack.tcl, on the routed design
      with its extracted parasitics: one line `corner NAME CHECK SLACK_NS` for each Liberty
      corner (slow, fast) and check (setup_ws, hold_ws).
  logs/ihp-sg13g2/davit_logic/base/5_2_route.json
      the detailed router's metrics; detailedroute__route__drc_errors is the count of
      violations left after its last iteration.

Prints, as `name = number`:
  setup_slack_ns    worst setup slack over the slow and fast corners (the slow one binds)
  hold_slack_ns     worst hold slack over the slow and fast corners (the fast one binds)
  route_violations  detailed-route violations of the routed design

A missing file, a missing corner or check, a line that does not parse, a slack that is not
a finite time (OpenSTA's infinity: no constrained path) or a missing count is an error: the
figure it concerns is not printed, and the exit status is 1.
"""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup_slack_ns": "setup_ws", "hold_slack_ns": "hold_ws"}
# A slack beyond this many ns is OpenSTA's infinity (1e30 s), not a timed path.
SLACK_LIMIT_NS = 1000.0
SLACK_RPT = "reports/ihp-sg13g2/davit_logic/base/6_corner_slack.rpt"
ROUTE_JSON = "logs/ihp-sg13g2/davit_logic/base/5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"

_LINE = re.compile(r"corner\s+(\S+)\s+(setup_ws|hold_ws)\s+(\S+)")


class FigureError(Exception):
    """A report that cannot give its figure."""


def parse_corner_slack(text):
    """{(corner, check): slack_ns} from 6_corner_slack.rpt; every line must parse."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _LINE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"line {number} does not parse: {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"line {number}: {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_NS:
            raise FigureError(f"line {number}: {corner} {check} {value} is no timed path")
        if (corner, check) in table:
            raise FigureError(f"line {number}: {corner} {check} given twice")
        table[(corner, check)] = slack
    return table


def worst_slack(table, check):
    """(slack_ns, corner): the least slack of `check` over CORNERS; each must be there."""
    missing = [c for c in CORNERS if (c, check) not in table]
    if missing:
        raise FigureError(f"no {check} for corner(s) {', '.join(missing)}")
    return min((table[(c, check)], c) for c in CORNERS)


def route_violations(text):
    """The detailed router's violation count from its metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as err:
        raise FigureError(f"route metrics are not JSON: {err}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FigureError(f"route metrics have no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{ROUTE_KEY} is {count!r}, not a count")
    return count


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise FigureError(f"cannot read {path}: {err.strerror}") from None


def figures(work):
    """[(name, value or None, note)]: each figure, or None with the reason it is missing."""
    work = Path(work)
    out = []
    try:
        table = parse_corner_slack(_read(work / SLACK_RPT))
    except FigureError as err:
        table = err
    for name, check in CHECKS.items():
        if isinstance(table, FigureError):
            out.append((name, None, str(table)))
            continue
        try:
            slack, corner = worst_slack(table, check)
            out.append((name, slack, f"{name}: worst at the {corner} corner"))
        except FigureError as err:
            out.append((name, None, str(err)))
    try:
        out.append(("route_violations", route_violations(_read(work / ROUTE_JSON)), ""))
    except FigureError as err:
        out.append(("route_violations", None, str(err)))
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    status = 0
    for name, value, note in figures(argv[1]):
        if value is None:
            print(f"flow_figures: {name}: {note}", file=sys.stderr)
            status = 1
            continue
        if note:
            print(f"flow_figures: {note}", file=sys.stderr)
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
