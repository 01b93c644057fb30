#!/usr/bin/env python3
"""Each block's shortest bench where the specification's supply and temperature ranges cross."""
import argparse
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_logs import logged_figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram16x16.toml"
OUT = ROOT / "build" / "crossings"

# corner, supply in V, temperature in C
CROSSINGS = [
    ("ff", "1.08", "100"),
    ("ss", "1.08", "100"),
    ("sf", "1.08", "100"),
    ("fs", "1.08", "-20"),
    # fast and cold, where the end-of-read race between done_w and done is closest
    ("ff", "1.32", "-20"),
]

# bench, mismatch samples (None for a bench without mismatch), figures printed
# beside the rows, longest first so that the slow runs start early
BENCHES = [
    # write path: 128 cells against the real pulse, 6 min a run, so the fewest samples signoff takes
    ("write_pulse", 2, ["flip_max_ps", "pulse_min_ps"]),
    # sense amplifier: the row is a sigma over runs, so it keeps its own 20 samples
    ("sa_offset", 20, []),
    # read path: one read on the extracted array, the row's 8 samples
    ("bitline_split", 8, ["bitline_low_mv"]),
    # controller and whole macro: two reads, the shortest bench with the controller
    ("read_cycle", None, ["access_rise_ns", "access_fall_ns"]),
    # array: leakage with every cell held by .ic
    ("standby_leakage", None, []),
    # bit cell, write side: 128 cells, the row's 4 samples
    ("write_margin", 4, ["wm_worst_mv"]),
    # bit cell, read side: 128 half-cell pairs, the row's 4 samples
    ("read_snm", 4, ["snm_worst_mv"]),
]

def rows_by_about():
    """Rows of the configuration and its limits, by the text that signoff's table shows."""
    rows = {}
    for path in [ROOT / "signoff" / "sram16x16.limits.toml", ROOT / CONFIG]:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["about"]] = row
    return rows


def label(corner, vdd, temp):
    return f"{corner}, {vdd} V, {temp} C"


def folder(bench, corner, temp):
    return OUT / f"{bench}_{corner}_{temp}"


def simulate(job):
    bench, samples, corner, vdd, temp = job
    out = folder(bench, corner, temp)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(out), "-j", "1"]
    if samples is not None:
        command += ["--samples", str(samples)]
    with open(OUT / f"{out.name}.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        return subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode


def run_figures(out, bench):
    """Figures printed by each run of the bench, one dictionary a run."""
    return [logged_figures(log) for log in sorted((out / "spec" / bench).glob("*/run.log"))]


def judged_rows(out):
    """signoff's own verdict on each row it judged, by the row's text: limit, worst value, status."""
    table = out / "spec" / "table.md"
    if not table.exists():
        return {}
    rows = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            about, limit, worst, unit, _, _, _, status = cells
            rows[about] = (limit, f"{worst or 'nan'} {unit}", status)
    return rows


def shown_range(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def report(bench, samples, extras, corner, vdd, temp, rows):
    """Table lines for one bench at one crossing, and how many figures are missing."""
    out = folder(bench, corner, temp)
    crossing = label(corner, vdd, temp)
    runs = run_figures(out, bench)
    expected = samples or 1
    judged = judged_rows(out)
    lines = []
    missing = 0

    # Every run must print every figure as a number, or the figure is missing.
    def given(name):
        values = [run[name] for run in runs if not math.isnan(run.get(name, math.nan))]
        if len(values) < expected:
            return values, f"{len(values)} of {expected} runs gave it"
        return values, ""

    for about, row in rows.items():
        bench_name, name = row["figure"].split(".", 1)
        if bench_name != bench:
            continue
        values, shortfall = given(name)
        limit, worst, status = judged.get(about, ("", "nan", f"not judged, see {out.name}.log"))
        if row.get("statistic"):
            name += f" ({row['statistic']} of {expected})"
        if shortfall:
            missing += 1
            status = f"{status}, {shortfall}"
        lines.append(f"| {bench} | {crossing} | {name} | {worst} | {limit} | {status} |")

    for name in extras:
        values, shortfall = given(name)
        if shortfall:
            missing += 1
        shown = shown_range(values) if values else "nan"
        lines.append(f"| {bench} | {crossing} | {name} | {shown} | no row | {shortfall} |")
    return lines, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--report-only", action="store_true",
                        help="print the table from the last runs without simulating")
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, samples, *crossing) for bench, samples, _ in BENCHES for crossing in CROSSINGS]
    if not args.report_only:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(simulate, jobs))

    rows = rows_by_about()
    missing = 0
    print("| Bench | Crossing | Figure | Value | Limit | Status |")
    print("|---|---|---|---|---|---|")
    for bench, samples, extras in BENCHES:
        for corner, vdd, temp in CROSSINGS:
            lines, count = report(bench, samples, extras, corner, vdd, temp, rows)
            missing += count
            print("\n".join(lines))

    if missing:
        print(f"{missing} figures missing, see build/crossings/")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
