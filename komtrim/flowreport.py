"""Figures of the logic's OpenROAD flow run, read from the reports it wrote."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
BUFFERS = 8
STAGE = Path("sky130hd/komtrim_logic/base")
# a slack this large means that no path of that kind was timed
UNTIMED_NS = 1e6


class ReportError(RuntimeError):
    """A flow report that is missing, garbled or incomplete."""


def read_timing(text):
    """Slack of each corner, and the binary buffer count, from the flow's own komtrim_flow.rpt."""
    slack = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if match := re.fullmatch(r"(\w+) (setup|hold)_slack_ns (\S+)", line.strip()):
            corner, kind, value = match.groups()
            key = (corner, kind)
        elif match := re.fullmatch(r"(binary_buffers|unconnected_pins) (\S+)", line.strip()):
            key, value = match.groups()
        else:
            raise ReportError(f"line {number} not understood: {line.strip()!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise ReportError(f"line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ReportError(f"line {number}: {value!r} is not finite")
        target = slack if isinstance(key, tuple) else counts
        if key in target:
            raise ReportError(f"line {number}: {key} given twice")
        target[key] = number_value
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            if (corner, kind) not in slack:
                raise ReportError(f"no {kind} slack for corner {corner}")
            if abs(slack[corner, kind]) >= UNTIMED_NS:
                raise ReportError(f"{kind} slack of corner {corner} is {slack[corner, kind]:g} ns: nothing was timed")
    for key in ("binary_buffers", "unconnected_pins"):
        if key not in counts:
            raise ReportError(f"no {key} line")
    return slack, counts


def read_route(text):
    """Design-rule and antenna violations left after detailed routing, from 5_2_route.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"no count {key} in the route metrics (found {value!r})")
        total += value
    return total


def figures(work):
    work = Path(work)
    timing = work / "reports" / STAGE / "komtrim_flow.rpt"
    route = work / "logs" / STAGE / "5_2_route.json"
    for path in (timing, route):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    slack, counts = read_timing(timing.read_text())
    if counts["binary_buffers"] != BUFFERS:
        raise ReportError(f"{counts['binary_buffers']:g} binary buffers left after the flow, {BUFFERS} expected")
    if counts["unconnected_pins"]:
        raise ReportError(f"{counts['unconnected_pins']:g} pins of the binary buffers unconnected")
    values = {}
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            values[f"{corner}_{kind}_slack_ns"] = slack[corner, kind]
    values["setup_slack_ns"] = min(slack[corner, "setup"] for corner in CORNERS)
    values["hold_slack_ns"] = min(slack[corner, "hold"] for corner in CORNERS)
    values["route_violations"] = read_route(route.read_text())
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m komtrim.flowreport WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
