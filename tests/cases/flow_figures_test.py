#!/usr/bin/env python3
"""scripts/flow_figures.py on hand-made flow reports whose figures are known."""
import json
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = Path("ihp-sg13g2") / "sram_ctrl" / "base"

PORTS = """slow setup_slack 0.1630
slow hold_slack 0.2205
slow power {Total                1.202356e-04 1.950235e-05 1.221405e-07 1.398600e-04 100.0%}
fast setup_slack 0.6582
fast hold_slack 0.1949
fast power {Total                1.843714e-04 2.918967e-05 6.714848e-08 2.136282e-04 100.0%}
slow ce setup_ns 1.0757 hold_ns -0.1506
fast ce setup_ns 0.4185 hold_ns -0.0556
slow din setup_ns 0.2851 hold_ns -0.049
fast din setup_ns 0.1097 hold_ns -0.0208
"""
ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
FINISH = {"finish__timing__setup__ws": 0.163036, "finish__timing__hold__ws": 0.194913}


def make(folder, ports=PORTS, route=ROUTE, finish=FINISH):
    for sub in ("logs", "reports"):
        (folder / sub / DESIGN).mkdir(parents=True, exist_ok=True)
    if ports is not None:
        (folder / "reports" / DESIGN / "6_ports.rpt").write_text(ports)
    if route is not None:
        (folder / "logs" / DESIGN / "5_2_route.json").write_text(json.dumps(route))
    if finish is not None:
        (folder / "logs" / DESIGN / "6_report.json").write_text(json.dumps(finish))
    return folder


def figures(folder):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"), "--work", str(folder)],
                            capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return result.returncode, found


def near(value, expected):
    return not math.isnan(value) and abs(value - expected) < 1e-6


def verdict(name, passed):
    print(f"test {name}: {'pass' if passed else 'fail'}")


def main():
    work = Path(tempfile.mkdtemp())

    # Violations add up, each corner takes the worse of setup and hold, power in uW
    status, found = figures(make(work / "known"))
    verdict("flow_figures_known", status == 0 and found["route_violations"] == 4
            and near(found["slack_slow_ns"], 0.1630) and near(found["slack_fast_ns"], 0.1949)
            and near(found["setup_ce_slow_ns"], 1.0757) and near(found["hold_din_fast_ns"], -0.0208)
            and near(found["power_slow_uw"], 139.86) and near(found["power_fast_uw"], 213.6282))

    # A missing report, a garbled number, or slacks that the flow's own report does not share
    cases = [
        make(work / "no_ports", ports=None),
        make(work / "no_route", route=None),
        make(work / "garbled", ports=PORTS.replace("slow hold_slack 0.2205", "slow hold_slack 0.22x5")),
        make(work / "other_state", finish={"finish__timing__setup__ws": 0.5, "finish__timing__hold__ws": 0.194913}),
    ]
    results = [figures(folder) for folder in cases]
    nan_gated = all(status != 0 and any(math.isnan(found[name]) for name in
                                        ("route_violations", "slack_slow_ns", "slack_fast_ns"))
                    for status, found in results)
    verdict("flow_figures_garbled", nan_gated)
    # Inputs that the port report leaves out read nan, never 0
    verdict("flow_figures_missing_port", math.isnan(figures(work / "known")[1]["setup_addr_slow_ns"]))
    shutil.rmtree(work)


if __name__ == "__main__":
    main()
