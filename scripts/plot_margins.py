#!/usr/bin/env python3
"""Butterfly curves with the read SNM distribution, and the write margin distribution, for the datasheet."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_runs import ROOT, commit, footer, logged_values, read_table, rerun, simulate

SNM_OUT = "build/plots/read_snm"
WM_OUT = "build/plots/write_margin"
SNM_PNG = ROOT / "doc" / "plots" / "read_snm.png"
WM_PNG = ROOT / "doc" / "plots" / "write_margin.png"
PAIRS = 128
CURVES = 16

# Echo each pair's and each cell's margin so that the distribution can be read back
SNM_LINES = ["let plot_index = 0", "while plot_index lt 128",
             "  let plot_value = pair_snm[plot_index]", "  echo \"pair_snm_v $&plot_value\"",
             "  let plot_index = plot_index + 1", "end",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata plot_butterfly.txt " + " ".join(f"v(q{k}) v(qb{k})" for k in range(1, CURVES + 1))]
WM_LINES = ["let plot_index = 0", "while plot_index lt 128",
            "  let plot_value = cell_margin[plot_index]", "  echo \"cell_margin_mv $&plot_value\"",
            "  let plot_index = plot_index + 1", "end"]


def stats(values):
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
    return mean, sigma


def read_snm(jobs):
    runs = simulate("read_snm", "ff", SNM_OUT, at=["vdd=1.08", "temp=100"], jobs=jobs)
    margins = []
    for run in runs:
        log = rerun(run, lines=SNM_LINES)
        margins += [1000 * v for v in logged_values(log, "pair_snm_v")]
    table = read_table(runs[0] / "plot_butterfly.txt")
    sweep = table["v-sweep"] if "v-sweep" in table else table[next(iter(table))]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    for k in range(1, CURVES + 1):
        left.plot(sweep, table[f"v(q{k})"], color="C0", linewidth=0.6)
        left.plot(table[f"v(qb{k})"], sweep, color="C1", linewidth=0.6)
    left.set_xlabel("V")
    left.set_ylabel("V")
    left.set_aspect("equal")
    left.set_title(f"{CURVES} of the {PAIRS} pairs of the first run", fontsize=9)
    mean, sigma = stats(margins)
    right.hist(margins, bins=30, color="C2")
    right.axvline(mean - 4 * sigma, color="k", linestyle="--", label=f"mean - 4 sigma {mean - 4 * sigma:.1f} mV")
    right.axvline(50, color="r", label="limit 50 mV")
    right.set_xlabel("read SNM, mV")
    right.set_ylabel("pairs")
    right.set_title(f"{len(margins)} pairs of {len(runs)} runs pooled,\nmean {mean:.1f} mV, sigma {sigma:.1f} mV",
                    fontsize=9)
    right.legend(fontsize=7)
    figure.suptitle("Read SNM under mismatch at ff, 1.08 V, 100 C (schematic cell)", fontsize=10)
    footer(figure, f"scripts/plot_margins.py, signoff sim read_snm --corner ff --at vdd=1.08 --at temp=100, "
                   f"runs in {SNM_OUT}, commit {commit()}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(SNM_PNG)
    print(f"wrote {SNM_PNG.relative_to(ROOT)}: mean {mean:.1f} mV, sigma {sigma:.1f} mV, {len(margins)} pairs")


def write_margin(jobs):
    runs = simulate("write_margin", "ss", WM_OUT, jobs=jobs)
    margins = []
    for run in runs:
        margins += logged_values(rerun(run, lines=WM_LINES), "cell_margin_mv")
    mean, sigma = stats(margins)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.hist(margins, bins=30, color="C0")
    axis.axvline(mean - 4 * sigma, color="k", linestyle="--", label=f"mean - 4 sigma {mean - 4 * sigma:.1f} mV")
    axis.axvline(100, color="r", label="limit 100 mV")
    axis.set_xlabel("write margin (wordline below vdd at the flip), mV")
    axis.set_ylabel("cells")
    axis.set_title(f"Write margin at ss, 1.08 V, -20 C (schematic cell)\n{len(margins)} cells of {len(runs)} runs"
                   f" pooled, mean {mean:.1f} mV, sigma {sigma:.1f} mV", fontsize=9)
    axis.legend(fontsize=7)
    footer(figure, f"scripts/plot_margins.py, signoff sim write_margin --corner ss, runs in {WM_OUT}, "
                   f"commit {commit()}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(WM_PNG)
    print(f"wrote {WM_PNG.relative_to(ROOT)}: mean {mean:.1f} mV, sigma {sigma:.1f} mV, {len(margins)} cells")


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 1
    read_snm(jobs)
    write_margin(jobs)


if __name__ == "__main__":
    sys.exit(main())
