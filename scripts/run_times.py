#!/usr/bin/env python3
"""Wall time of every simulation run of the last sign-off, by configuration and bench."""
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


def main():
    groups = defaultdict(list)
    for config in CONFIGS:
        folder = ROOT / "build" / "signoff" / config
        if not folder.is_dir():
            print(f"no sign-off folder for {config}")
            return 1
        # A deck's run from its deck to its log, a command's from its command
        # line to its log
        starts = [(deck, deck.with_name("run.log")) for deck in folder.rglob("run.sp")]
        starts += [(line, line.with_name("command.log")) for line in folder.rglob("command.log.cmd")]
        for start, log in starts:
            group = run_group(config, start)
            if group is None:
                continue
            # A run without its log never finished, and shows as nan.
            seconds = log.stat().st_mtime - start.stat().st_mtime if log.exists() else float("nan")
            groups[(config, group)].append(seconds)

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
