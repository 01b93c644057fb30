"""Runs a bench through signoff sim and reruns a copy of one of its decks with extra lines, for the plots."""
import os
import shutil
import subprocess
from pathlib import Path

from timed_model import RunError, read_waveforms

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram16x16.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def commit():
    """Short hash of the checkout, marked when it has changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    # The plots themselves change as make plots runs, so they do not count
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/plots"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def simulate(bench, corner, out, at=(), samples=None, jobs=1, rows_judged=True):
    """signoff sim of one bench; returns the run folders, sorted.

    With rows_judged False a nonzero exit is let through, because signoff
    also judges rows away from their own corners, and the caller reads
    every figure it needs from the logs and fails on a missing one."""
    out = ROOT / out
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", str(jobs)]
    for point in at:
        command += ["--at", point]
    if samples is not None:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 and rows_judged:
        raise SystemExit(f"signoff sim {bench} failed, see {out / 'sim.log'}")
    runs = sorted(path.parent for path in (out / "spec" / bench).glob("*/run.log"))
    if not runs:
        raise SystemExit(f"signoff sim {bench} left no run in {out}")
    return runs


def rerun(run, saves=(), lines=(), name="plot"):
    """Copies run.sp with .save lines before .control and lines before the last .endc, and runs it."""
    deck = (run / "run.sp").read_text().splitlines()
    control = next(k for k, line in enumerate(deck) if line.strip().lower() == ".control")
    end = max(k for k, line in enumerate(deck) if line.strip().lower() == ".endc")
    deck = deck[:control] + list(saves) + deck[control:end] + list(lines) + deck[end:]
    (run / f"{name}.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(SPICEINIT, run / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    with open(run / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise SystemExit(f"ngspice failed on {run / name}.sp, see {run / name}.log")
    return run / f"{name}.log"


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by
    name, through the timed_model bench's reader."""
    try:
        return read_waveforms(path, [])
    except RunError as problem:
        raise SystemExit(str(problem)) from None


def logged_values(log, tag):
    """Numbers that a rerun echoed as 'tag value', in order."""
    values = []
    for line in log.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == tag:
            values.append(float(fields[1]))
    if not values:
        raise SystemExit(f"{log}: no '{tag}' line")
    return values


def footer(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom")
