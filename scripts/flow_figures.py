#!/usr/bin/env python3
"""Figures of the controller's stock-flow run, read from the flow's own reports."""
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2") / "sram_ctrl" / "base"
CORNERS = ("slow", "fast")
INPUTS = ("ce", "we", "addr", "din", "rst_n")
# The flow's combined worst slacks are printed to 1 fs, our port report to 0.1 ps
AGREEMENT_NS = 1e-3


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return math.nan


def worst(values):
    """The smallest value, nan if any is nan."""
    values = list(values)
    return math.nan if any(math.isnan(value) for value in values) else min(values)


def route_violations(work):
    """Detailed-route DRC errors and antenna-violating nets, from the router's metrics."""
    try:
        metrics = json.loads((work / "logs" / DESIGN / "5_2_route.json").read_text())
        return (int(metrics["detailedroute__route__drc_errors"])
                + int(metrics["detailedroute__antenna__violating__nets"]))
    except (OSError, ValueError, KeyError, TypeError):
        return math.nan


def port_report(work):
    """Slacks, setup and hold times and power by corner, from the final report's port section."""
    found = {}
    try:
        lines = (work / "reports" / DESIGN / "6_ports.rpt").read_text().splitlines()
    except OSError:
        return found
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[1] in ("setup_slack", "hold_slack"):
            found[(words[0], words[1])] = number(words[2])
        elif len(words) == 6 and words[2] == "setup_ns" and words[4] == "hold_ns":
            found[(words[0], words[1], "setup")] = number(words[3])
            found[(words[0], words[1], "hold")] = number(words[5])
        elif len(words) >= 3 and words[1] == "power":
            # report_power's Total row: internal, switching, leakage, total in W
            match = re.search(r"\{?Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
            found[(words[0], "power")] = number(match.group(4)) if match else math.nan
    return found


def combined_worst(work):
    """The flow's own worst setup and hold slack over both corners."""
    try:
        metrics = json.loads((work / "logs" / DESIGN / "6_report.json").read_text())
        return (number(metrics["finish__timing__setup__ws"]),
                number(metrics["finish__timing__hold__ws"]))
    except (OSError, ValueError, KeyError):
        return math.nan, math.nan


def figures(work):
    """Every figure, nan where a report is missing or unreadable."""
    ports = port_report(work)
    results = {"route_violations": route_violations(work)}
    for corner in CORNERS:
        setup = ports.get((corner, "setup_slack"), math.nan)
        hold = ports.get((corner, "hold_slack"), math.nan)
        results[f"slack_{corner}_ns"] = worst((setup, hold))
        results[f"setup_slack_{corner}_ns"] = setup
        results[f"hold_slack_{corner}_ns"] = hold

    # Our per-corner slacks must reproduce the flow's combined ones, or the
    # port section read another design state than the flow's report.
    setup_worst, hold_worst = combined_worst(work)
    ours_setup = worst(results[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    ours_hold = worst(results[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    if not (abs(ours_setup - setup_worst) <= AGREEMENT_NS and abs(ours_hold - hold_worst) <= AGREEMENT_NS):
        for corner in CORNERS:
            results[f"slack_{corner}_ns"] = math.nan

    for name in INPUTS:
        for corner in CORNERS:
            results[f"setup_{name}_{corner}_ns"] = ports.get((corner, name, "setup"), math.nan)
            results[f"hold_{name}_{corner}_ns"] = ports.get((corner, name, "hold"), math.nan)
    for corner in CORNERS:
        results[f"power_{corner}_uw"] = ports.get((corner, "power"), math.nan) * 1e6
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="the flow's work folder")
    parser.add_argument("--run", action="store_true", help="run flow/run.sh first")
    args = parser.parse_args()

    status = 0
    if args.run:
        status = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT).returncode

    results = figures(args.work)
    for name, value in results.items():
        if name == "route_violations" and not math.isnan(value):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}" if not math.isnan(value) else f"{name} = nan")

    gated = ("route_violations", "slack_slow_ns", "slack_fast_ns")
    if status != 0 or any(math.isnan(results[name]) for name in gated):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
