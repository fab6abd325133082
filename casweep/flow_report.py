"""Figures of the logic's flow run, read from its route log and timing reports."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


def read_figures(path, names):
    """Each named 'name = value' line of a report, found exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ReportError(f"{path} gives {match.group(1)} twice")
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)}")
    return found


def number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {name} = {text} is not finite")
    return value


def route_violations(path):
    """Violations after the detailed router's last iteration."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ReportError(f"{path} reports no violation count")
    if "Complete detail routing" not in text:
        raise ReportError(f"{path} does not show the detailed routing complete")
    return int(counts[-1])


def corner_timing(path, corner):
    """Derate and worst setup and hold slack of one corner's timing report."""
    found = read_figures(path, ["corner", "derate_pct", "setup_slack_ns", "hold_slack_ns"])
    if found["corner"] != corner:
        raise ReportError(f"{path} times corner {found['corner']}, not {corner}")
    timing = {name: number(path, name, found[name]) for name in ("derate_pct", "setup_slack_ns", "hold_slack_ns")}

    # OpenSTA gives a huge slack when no path is timed at all
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(timing[name]) >= UNTIMED_NS:
            raise ReportError(f"{path}: {name} = {found[name]}, so no path was timed")
    return timing


def cell_figures(path):
    found = read_figures(path, ["cells", "area_um2"])
    cells = number(path, "cells", found["cells"])
    area = number(path, "area_um2", found["area_um2"])
    if cells < 1 or cells != int(cells) or area <= 0:
        raise ReportError(f"{path}: {cells} cells on {area} um2 is no placed design")
    return int(cells), area


def figures(work, route_log):
    work = Path(work)
    lines = [f"route_violations = {route_violations(route_log)}"]
    timings = {corner: corner_timing(work / f"sta_{corner}.log", corner) for corner in CORNERS}

    # Print one derate, the least that either corner applied
    derate = min(timing["derate_pct"] for timing in timings.values())
    lines.append(f"derate_pct = {derate:g}")
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {timings[corner]['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {timings[corner]['hold_slack_ns']:.4f}")
    cells, area = cell_figures(work / "cells.log")
    lines.append(f"cells = {cells}")
    lines.append(f"area_um2 = {area:.1f}")
    return lines


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m casweep.flow_report WORK_FOLDER ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        lines = figures(*arguments)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
