#!/usr/bin/env python3
"""Read cycle and array leakage at the specification's corners and at the library conditions, for the datasheet."""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from plot_runs import ROOT, commit, simulate
from run_logs import logged_figures

OUT = "build/datasheet"

# label, corner, supply in V, temperature in C
POINTS = [
    ("tt", "tt", 1.2, 27),
    ("ss, -20 C", "ss", 1.08, -20),
    ("ss, 100 C", "ss", 1.08, 100),
    ("ff", "ff", 1.32, 100),
    ("sf", "sf", 1.08, -20),
    ("fs", "fs", 1.08, 100),
    # the kit's standard-cell Liberty conditions; slow and typical are also
    # the conditions of the kit's compiled SRAM datasheets
    ("slow library", "ss", 1.08, 125),
    ("typical library", "tt", 1.2, 25),
    ("fast library", "ff", 1.32, -40),
]

FIGURES = {
    "read_cycle": ["access_ns", "access_rise_ns", "access_fall_ns", "cycle_end_ns", "energy_pj", "idle_ua"],
    "standby_leakage": ["leakage_ua"],
}


def run(point, bench):
    label, corner, vdd, temp = point
    out = f"{OUT}/{bench}_{corner}_{vdd:g}_{temp:g}"
    runs = simulate(bench, corner, out, at=[f"vdd={vdd:g}", f"temp={temp:g}"], samples=0,
                    rows_judged=False)
    if len(runs) != 1:
        raise SystemExit(f"{out}: {len(runs)} runs, expected one")
    figures = logged_figures(runs[0] / "run.log")
    return {name: figures.get(name, math.nan) for name in FIGURES[bench]}, runs[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=1, help="runs at once")
    jobs = parser.parse_args().j

    checkout = commit()
    work = [(point, bench) for bench in FIGURES for point in POINTS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run(*item), work))

    table = {}
    for (point, bench), (figures, folder) in zip(work, results):
        table.setdefault(point[0], {}).update(figures)
        table[point[0]][f"{bench}_run"] = folder.relative_to(ROOT)

    names = [name for bench in FIGURES for name in FIGURES[bench]]
    print(f"scripts/datasheet_runs.py at commit {checkout}, extracted array, no mismatch")
    print("| Point | Corner | vdd V | temp C | " + " | ".join(names) + " |")
    print("|---" * (4 + len(names)) + "|")
    missing = 0
    for label, corner, vdd, temp in POINTS:
        row = table[label]
        values = []
        for name in names:
            missing += math.isnan(row[name])
            values.append(f"{row[name]:.4g}")
        print(f"| {label} | {corner} | {vdd:g} | {temp:g} | " + " | ".join(values) + " |")
    for label, *_ in POINTS:
        print(f"{label}: {table[label]['read_cycle_run']}, {table[label]['standby_leakage_run']}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
