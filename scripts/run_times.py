#!/usr/bin/env python3
"""Wall time of every simulation run of the last sign-off, by configuration and bench."""
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["sram16x16", "sram_array"]


def run_group(config, start):
    """Bench of one run's deck, and the fault it ran under, from the folder names."""
    parts = start.relative_to(ROOT / "build" / "signoff" / config).parts
    if "spec" not in parts:
        return None
    bench = parts[parts.index("spec") + 1]
    if parts[0] == "faults":
        return f"{bench} (fault rerun {parts[1]})"
    return bench


def births(logs):
    """Creation time of each log from GNU stat, None where the file system keeps none."""
    if not logs:
        return []
    result = subprocess.run(["stat", "-c", "%.9W"] + [str(log) for log in logs],
                            capture_output=True, text=True)
    values = result.stdout.split()
    if result.returncode != 0 or len(values) != len(logs):
        return [None] * len(logs)
    return [float(value) if float(value) > 0 else None for value in values]


def main():
    groups = defaultdict(list)
    started = defaultdict(list)
    for config in CONFIGS:
        folder = ROOT / "build" / "signoff" / config
        if not folder.is_dir():
            print(f"no sign-off folder for {config}")
            return 1
        # A deck's run from its deck to its log, a command's from its command
        # line to its log
        starts = [(deck, deck.with_name("run.log")) for deck in folder.rglob("run.sp")]
        starts += [(line, line.with_name("command.log")) for line in folder.rglob("command.log.cmd")]
        starts = [(start, log, run_group(config, start)) for start, log in starts]
        starts = [(start, log, group) for start, log, group in starts if group is not None]
        # signoff writes a deck or command line when it queues a run, and the
        # tool opens the log when the run starts, so the log's own life is the
        # run without its wait for a free core
        created = births([log for _, log, _ in starts if log.exists()])
        created = iter(created)
        for start, log, group in starts:
            # A run without its log never finished, and shows as nan.
            if log.exists():
                finished = log.stat().st_mtime
                seconds = finished - start.stat().st_mtime
                birth = next(created)
                running = finished - birth if birth is not None else float("nan")
            else:
                seconds = running = float("nan")
            groups[(config, group)].append(seconds)
            started[(config, group)].append(running)

    if not groups:
        print("no runs found")
        return 1
    print("| Configuration | Bench | Runs | Mean a run | Longest run |")
    print("|---|---|---|---|---|")
    total = 0.0
    for (config, group), times in sorted(groups.items()):
        total += sum(times)
        print(f"| {config} | {group} | {len(times)} | {sum(times) / len(times):.0f} s"
              f" | {max(times):.0f} s |")
    print(f"simulation time of all runs = {total / 60:.0f} min")
    running = sum(sum(times) for times in started.values())
    if running == running:
        print(f"simulation time of all runs from each log's creation, without the waits "
              f"for a core = {running / 60:.0f} min ({running:.0f} s)")
    else:
        print("simulation time of all runs from each log's creation: unknown, the file "
              "system gives no creation time for some log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
