#!/usr/bin/env python3
"""Wall time of every simulation run of the last sign-off, by configuration and bench."""
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["sram16x16", "sram_array"]


def run_group(config, deck):
    """Bench of one run's deck, and the fault it ran under, from the folder names."""
    parts = deck.relative_to(ROOT / "build" / "signoff" / config).parts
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
        for deck in folder.rglob("run.sp"):
            log = deck.with_name("run.log")
            group = run_group(config, deck)
            if group is None:
                continue
            # A run without its log never finished, and shows as nan.
            seconds = log.stat().st_mtime - deck.stat().st_mtime if log.exists() else float("nan")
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
