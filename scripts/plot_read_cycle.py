#!/usr/bin/env python3
"""Waveforms of the second read of the read_cycle bench at ss, 1.08 V, -20 C, for the datasheet."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_runs import ROOT, commit, footer, read_table, rerun, simulate

OUT = "build/plots/read_cycle"
PNG = ROOT / "doc" / "plots" / "read_cycle_ss.png"

# The second read (word 1) starts at the third rising edge, after the reset
# edge and the read of word 0
EDGE_NS = 22.0
WINDOW_NS = (-0.5, 4.5)

NETS = {
    "clk": "clk",
    "launch": "launch",
    "wl1": "wl1",
    "rwl": "rwl",
    "rbl": "rbl",
    "done": "xperiphery.xtiming.done",
    "sae": "xperiphery.sae",
    "bl0": "bl0",
    "blb0": "blb0",
    "dout0": "dout0",
    "dout1": "dout1",
    "cycle_done": "cycle_done",
}


def main():
    runs = simulate("read_cycle", "ss", OUT, at=["temp=-20"], samples=0)
    run = runs[0]
    saves = [".save " + " ".join(f"v({net})" for net in NETS.values())]
    lines = ["set wr_singlescale", "set wr_vecnames",
             "wrdata plot_waves.txt " + " ".join(f"v({net})" for net in NETS.values())]
    rerun(run, saves, lines)
    table = read_table(run / "plot_waves.txt")
    time = [(t * 1e9) - EDGE_NS for t in table["time"]]
    keep = [k for k, t in enumerate(time) if WINDOW_NS[0] <= t <= WINDOW_NS[1]]

    def trace(name):
        column = table[f"v({NETS[name]})"]
        return [time[k] for k in keep], [column[k] for k in keep]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7.5, 6.5), dpi=100)
    for name in ("clk", "launch", "cycle_done"):
        axes[0].plot(*trace(name), label=name)
    for name in ("wl1", "rbl", "done", "sae"):
        axes[1].plot(*trace(name), label=name)
    for name in ("bl0", "blb0", "dout0", "dout1"):
        axes[2].plot(*trace(name), label=name)
    titles = ("Clock and controller", "Wordline, replica bitline and sense timing",
              "Column 0 bitlines and two outputs")
    for axis, title in zip(axes, titles):
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="center right")
    axes[2].set_xlabel("ns after the clock edge of the read of word 1")
    figure.suptitle("Read at ss, 1.08 V, -20 C, extracted array, no mismatch", fontsize=10)
    footer(figure, f"scripts/plot_read_cycle.py, signoff sim read_cycle --corner ss --at temp=-20 "
                   f"--samples 0, run {run.relative_to(ROOT)}, commit {commit()}")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
