#!/usr/bin/env python3
"""Prints the routed logic's slack and router figures from the OpenROAD flow's reports.

    python3 tools/flow_figures.py CORNERS_REPORT DRC_REPORT ROUTE_METRICS
"""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SECTION = re.compile(r"== (\S+) (max|min)$")
GROUP_ROW = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)$")
DRC_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def corner_slacks(text, path="corners report"):
    """Worst slack of each (corner, max or min) section, over its path groups."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("-----") or line.split() == ["Group", "Slack"]:
            continue
        match = SECTION.match(line)
        if match:
            current = match.groups()
            if current in sections:
                raise ReportError(f"{path}:{number}: section {' '.join(current)} repeated")
            sections[current] = []
            continue
        match = GROUP_ROW.match(line)
        if not match or current is None:
            raise ReportError(f"{path}:{number}: cannot read '{line}'")
        sections[current].append(float(match.group(2)))

    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            slacks = sections.get((corner, delay))
            if slacks is None:
                raise ReportError(f"{path}: no section for {corner} {delay}")
            if not slacks or not all(math.isfinite(value) for value in slacks):
                raise ReportError(f"{path}: section {corner} {delay} has no finite slack")
            worst[corner, delay] = min(slacks)
    return worst


def route_violations(drc_text, metrics_text, drc_path="DRC report", metrics_path="route metrics"):
    """Violations listed in the router's DRC report, which must agree with its own metric."""
    count = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise ReportError(f"{drc_path}:{number}: cannot read '{line.strip()}'")

    try:
        metric = json.loads(metrics_text)[DRC_METRIC]
    except (ValueError, TypeError) as error:
        raise ReportError(f"{metrics_path}: cannot read ({error})") from None
    except KeyError:
        raise ReportError(f"{metrics_path}: no {DRC_METRIC}") from None
    if not isinstance(metric, int) or isinstance(metric, bool):
        raise ReportError(f"{metrics_path}: {DRC_METRIC} is {metric!r}, not a count")
    if metric != count:
        raise ReportError(f"{drc_path} lists {count} violations, {metrics_path} counts {metric}")
    return count


def main(corners_path, drc_path, metrics_path):
    worst = corner_slacks(read_text(corners_path), corners_path)
    violations = route_violations(read_text(drc_path), read_text(metrics_path), drc_path,
                                  metrics_path)
    setup = min(worst[corner, "max"] for corner in CORNERS)
    hold = min(worst[corner, "min"] for corner in CORNERS)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except ReportError as error:
        raise SystemExit(f"flow_figures: {error}")
