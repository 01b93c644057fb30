#!/usr/bin/env python3
"""Schematic against extracted array: idle current, bitline discharge and access."""
import argparse
import math
import subprocess
import sys
from pathlib import Path

from run_logs import logged_figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram16x16.toml"
BENCHES = ["read_cycle", "bitline_split"]

# corner name, extra conditions, label
CONDITIONS = [
    ("tt", ["temp=27"], "tt, 1.2 V, 27 C"),
    ("ss", ["temp=-20"], "ss, 1.08 V, -20 C"),
]

# The schematic side carries the array's estimated wire load, which the
# extracted side replaces by its own extraction.
VIEWS = [
    ("schematic", ["--schematic", "--at", "wire_scale=1"]),
    ("extracted", []),
]

# bench, figure, label, unit shown, scale from the printed unit
FIGURES = [
    ("read_cycle", "idle_ua", "vdd current at idle", "nA", 1e3),
    ("bitline_split", "split_mv", "split at sae", "mV", 1),
    ("bitline_split", "bitline_low_mv", "lowest selected bitline", "mV", 1),
    ("read_cycle", "access_ns", "read access", "ns", 1),
]

def run_folder(corner, view):
    return ROOT / "build" / "compare" / f"{corner}_{view}"


def simulate(corner, conditions, view, options, jobs):
    out = run_folder(corner, view)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0",
               "--out", str(out), "-j", str(jobs), *options]
    for condition in conditions:
        command += ["--at", condition]
    with open(out.parent / f"{corner}_{view}.log", "w") as log:
        return subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode


def read_figures(corner, view):
    """Figures printed in each bench's run log, by bench and name."""
    figures = {}
    for bench in BENCHES:
        logs = sorted((run_folder(corner, view) / "spec" / bench).glob("*/run.log"))
        if len(logs) != 1:
            continue
        for name, value in logged_figures(logs[0]).items():
            figures[(bench, name)] = value
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true",
                        help="print the table from the last runs without simulating")
    args = parser.parse_args()

    (ROOT / "build" / "compare").mkdir(parents=True, exist_ok=True)
    failed = []
    if not args.report_only:
        for corner, conditions, _ in CONDITIONS:
            for view, options in VIEWS:
                if simulate(corner, conditions, view, options, args.jobs) != 0:
                    failed.append(f"{corner} {view}")

    missing = 0
    print("| Figure | Condition | Schematic | Extracted | Extracted less schematic |")
    print("|---|---|---|---|---|")
    for corner, _, label in CONDITIONS:
        schematic = read_figures(corner, "schematic")
        extracted = read_figures(corner, "extracted")
        for bench, name, about, unit, scale in FIGURES:
            values = [scale * schematic.get((bench, name), math.nan),
                      scale * extracted.get((bench, name), math.nan)]
            if any(math.isnan(value) for value in values):
                missing += 1
                change = "nan"
            else:
                change = f"{values[1] - values[0]:+.3g} {unit}"
            shown = ["nan" if math.isnan(value) else f"{value:.4g} {unit}" for value in values]
            print(f"| {about} | {label} | {shown[0]} | {shown[1]} | {change} |")

    for run in failed:
        print(f"signoff sim failed: {run}, see build/compare/")
    if missing:
        print(f"{missing} figures missing")
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
