#!/usr/bin/env python3
"""Read access and read energy against supply at tt, 27 C, from the read_cycle bench, for the datasheet."""
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_runs import ROOT, commit, footer, simulate
from run_logs import logged_figures

OUT = "build/plots/supply"
PNG = ROOT / "doc" / "plots" / "supply_tt.png"
SUPPLIES = (0.9, 1.0, 1.08, 1.2, 1.32)


def deck_supply(run):
    """The supply that signoff set in the run's deck (its last .param vdd line)."""
    values = [line.split("=", 1)[1] for line in (run / "run.sp").read_text().splitlines()
              if line.replace(" ", "").startswith(".paramvdd=")]
    if not values:
        raise SystemExit(f"{run}: no .param vdd in run.sp")
    return round(float(values[-1]), 3)


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 1
    at = ["vdd=" + ",".join(f"{v:g}" for v in SUPPLIES), "temp=27"]
    runs = simulate("read_cycle", "tt", OUT, at=at, samples=0, jobs=jobs, rows_judged=False)
    points = []
    for run in runs:
        figures = logged_figures(run / "run.log")
        vdd = deck_supply(run)
        access = figures.get("access_ns", math.nan)
        energy = figures.get("energy_pj", math.nan)
        if math.isnan(access) or math.isnan(energy):
            raise SystemExit(f"{run}: access or energy missing")
        points.append((vdd, access, energy))
    points.sort()
    if [p[0] for p in points] != sorted(SUPPLIES):
        raise SystemExit(f"runs cover {[p[0] for p in points]}, not {SUPPLIES}")
    for vdd, access, energy in points:
        print(f"vdd {vdd:.2f} V: access {access:.3f} ns, energy {energy:.3f} pJ")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    left.plot([p[0] for p in points], [p[1] for p in points], "o-")
    left.set_xlabel("vdd, V")
    left.set_ylabel("read access, ns")
    left.grid(alpha=0.3)
    right.plot([p[0] for p in points], [p[2] for p in points], "o-", color="C1")
    right.set_xlabel("vdd, V")
    right.set_ylabel("read energy a cycle, pJ")
    right.grid(alpha=0.3)
    figure.suptitle("Read access and energy against supply at tt, 27 C, extracted array, no mismatch", fontsize=10)
    footer(figure, f"scripts/plot_supply.py, signoff sim read_cycle --corner tt --at {at[0]} --at temp=27 "
                   f"--samples 0, runs in {OUT}, commit {commit()}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PNG)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
