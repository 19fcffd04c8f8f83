"""Counter flow figures"""

import re
import sys
from pathlib import Path

CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "antenna_violations", "cells", "area_um2", "power_uw")
IDLE_KEYS = ("power_idle_uw",)


class FigureError(Exception):
    pass


def read_corner(text, keys=CORNER_KEYS):
    """Return the figures of one corner file as floats."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in keys:
            raise FigureError(f"unexpected line in a corner file: {line!r}")
        try:
            figures[parts[0]] = float(parts[1])
        except ValueError:
            raise FigureError(f"not a number: {line!r}") from None
    missing = [key for key in keys if key not in figures]
    if missing:
        raise FigureError(f"corner file lacks {', '.join(missing)}")
    return figures


def drc_count(report, log):
    """Count the router's final violations, which its report and its log must agree on."""
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FigureError("the router's log gives no violation count")
    if int(counts[-1]) != listed:
        raise FigureError(f"the router's log counts {counts[-1]} violations, its report {listed}")
    return listed


def summarise(slow, fast, typical, drc):
    """Combine the corners: worst slacks of slow and fast, power at typical."""
    antennas = max(slow["antenna_violations"], fast["antenna_violations"])
    return {
        "violations": int(drc + antennas),
        "setup_slack_ns": min(slow["setup_slack_ns"], fast["setup_slack_ns"]),
        "hold_slack_ns": min(slow["hold_slack_ns"], fast["hold_slack_ns"]),
        "cells": int(slow["cells"]),
        "area_um2": slow["area_um2"],
        "power_uw": typical["power_uw"],
    }


def main(argv):
    if len(argv) != 4:
        print("usage: figures.py WORK DRC_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    work, report, log = (Path(arg) for arg in argv[1:])
    try:
        corners = {name: read_corner((work / f"figures_{name}.txt").read_text())
                   for name in ("slow", "fast", "typical")}
        idle = read_corner((work / "figures_typical_idle.txt").read_text(), IDLE_KEYS)
        drc = drc_count(report.read_text(), log.read_text())
    except (OSError, FigureError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    figures = summarise(corners["slow"], corners["fast"], corners["typical"], drc)
    figures.update(idle)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
