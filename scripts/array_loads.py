#!/usr/bin/env python3
"""Load of every bitline and wordline of an array netlist, from the charge that its pin draws."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORDS = 16
BITS = 16
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Each column's bl and blb, and rwl against every data wordline
PAIR_LIMIT_PCT = 0.5
RWL_LIMIT_PCT = 5.0

# One net moves at a time while every other port is held by its source, so
# coupling to the other ports counts as load, as it does for a driver.
# Bitlines fall by half the supply from precharge, as in a read, and
# wordlines rise to the supply. Each net settles for SETTLE before the
# charge is read.
VDD = 1.2
RAMP = 30e-12
SETTLE = 100e-12
SLOT = 2 * (RAMP + SETTLE)
START = 200e-12

BITLINES = [f"bl{c}" for c in range(BITS)] + [f"blb{c}" for c in range(BITS)] + ["rbl"]
WORDLINES = [f"wl{r}" for r in range(WORDS)] + ["rwl"]
PORTS = [f"wl{r}" for r in range(WORDS)] + ["rwl"] + [f"bl{c}" for c in range(BITS)] \
    + [f"blb{c}" for c in range(BITS)] + ["rbl", "vdd", "vss"]


class InputError(Exception):
    pass


def subckt_ports(text):
    """Port list of sram_array, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "sram_array":
            return words[2:]
    raise InputError("no subcircuit sram_array")


def checkerboard_bit(row, column):
    word = 0x5555 if row % 2 == 0 else 0xAAAA
    return (word >> column) & 1


def deck(netlist, text):
    ports = subckt_ports(text)
    if ports != PORTS:
        raise InputError(f"sram_array ports are {' '.join(ports)}, expected {' '.join(PORTS)}")

    lines = [
        "* Array loads from the charge of each port's source",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
        ".option num_threads=1 reltol=1e-4 method=gear klu",
        ".temp 27",
        f".include {netlist}",
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        f"xarray {' '.join(PORTS)} sram_array",
    ]

    # Cells hold the checkerboard, so that every row has as many access
    # devices with their node low as high.
    cells = sorted({(int(r), int(c)) for r, c in re.findall(r"\bxr(\d+)c(\d+)_q\b", text)})
    for row, column in cells:
        high = checkerboard_bit(row, column)
        lines.append(f".ic v(xarray.xr{row}c{column}_q)={VDD if high else 0}"
                     f" v(xarray.xr{row}c{column}_qb)={0 if high else VDD}")

    windows = []
    for slot, net in enumerate(BITLINES + WORDLINES):
        start = START + slot * SLOT
        idle, moved = (VDD, VDD / 2) if net in BITLINES else (0.0, VDD)
        points = [(0, idle), (start, idle), (start + RAMP, moved),
                  (start + RAMP + SETTLE, moved), (start + 2 * RAMP + SETTLE, idle)]
        pwl = " ".join(f"{time:.4g} {value:.4g}" for time, value in points)
        lines.append(f"v{net} {net} 0 pwl({pwl})")
        # The source's current is integrated on 1 fF by the simulator's own
        # integration, so the charge is exact whatever the time step, and
        # v(qNET) in volts reads the charge in fC.
        lines.append(f"fq{net} 0 q{net} v{net} -1")
        lines.append(f"cq{net} q{net} 0 1f")
        lines.append(f"rq{net} q{net} 0 1e15")
        windows.append((net, start, start + RAMP + SETTLE, moved - idle))

    stop = START + len(windows) * SLOT
    lines += [".control", f"tran 10p {stop:.4g} 0 50p"]
    for net, begin, end, step in windows:
        lines.append(f"meas tran q{net}_begin find v(q{net}) at={begin:.4g}")
        lines.append(f"meas tran q{net}_end find v(q{net}) at={end:.4g}")
        lines.append(f"let c_{net} = (q{net}_end - q{net}_begin) / {step:.4g}")
        lines.append(f'echo "load {net} = $&c_{net}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(netlist, folder):
    path = Path(netlist)
    if not path.is_file():
        raise InputError(f"no such netlist: {netlist}")
    text = path.read_text(errors="replace")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loads.sp").write_text(deck(path.resolve(), text))
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "loads.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    (folder / "loads.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise InputError(f"ngspice exit {result.returncode}, see {folder / 'loads.log'}")
    loads = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"load (\w+) = (\S+)", line.strip())
        if match:
            loads[match.group(1)] = float(match.group(2))
    for net in BITLINES + WORDLINES:
        if net not in loads:
            raise InputError(f"no load for {net}, see {folder / 'loads.log'}")
        if not loads[net] > 0:
            raise InputError(f"load of {net} is {loads[net]} fF")
    return loads


def judge(loads):
    """Report lines and whether every pair and rwl are within their limits."""
    lines = [f"{net}_ff = {loads[net]:.3f}" for net in BITLINES + WORDLINES]

    worst_pair, worst_column = -1.0, None
    for column in range(BITS):
        true, complement = loads[f"bl{column}"], loads[f"blb{column}"]
        difference = 100 * (complement - true) / true
        lines.append(f"column{column}_blb_over_bl_pct = {difference:.3f}")
        if abs(difference) > worst_pair:
            worst_pair, worst_column = abs(difference), column

    worst_rwl, worst_row = -1.0, None
    for row in range(WORDS):
        wordline = loads[f"wl{row}"]
        difference = 100 * (loads["rwl"] - wordline) / wordline
        if abs(difference) > worst_rwl:
            worst_rwl, worst_row = abs(difference), row

    lines.append(f"bitline_pair_max_pct = {worst_pair:.3f}")
    lines.append(f"bitline_pair_worst_column = {worst_column}")
    lines.append(f"rwl_against_wordline_max_pct = {worst_rwl:.3f}")
    lines.append(f"rwl_worst_wordline = {worst_row}")
    passed = worst_pair <= PAIR_LIMIT_PCT and worst_rwl <= RWL_LIMIT_PCT
    return lines, passed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist holding the subcircuit sram_array")
    parser.add_argument("--out", default=str(ROOT / "build" / "array_loads"), help="run folder")
    arguments = parser.parse_args()
    try:
        loads = simulate(arguments.netlist, Path(arguments.out))
    except (InputError, OSError, subprocess.TimeoutExpired) as error:
        print(f"array_loads: {error}")
        print("array_loads: fail")
        return 2
    lines, passed = judge(loads)
    for line in lines:
        print(line)
    print("array_loads: pass" if passed else "array_loads: fail")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
