#!/usr/bin/env python3
"""Runs scripts/array_loads.py on capacitor netlists whose loads are known."""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOADS = ROOT / "scripts" / "array_loads.py"

PASS, FAIL, ERROR = 0, 1, 2
WORDS = 16
BITS = 16
PORTS = ([f"wl{r}" for r in range(WORDS)] + ["rwl"] + [f"bl{c}" for c in range(BITS)]
         + [f"blb{c}" for c in range(BITS)] + ["rbl", "vdd", "vss"])


def netlist(folder, name, loads, coupling=(), ports=PORTS):
    """sram_array of grounded capacitors (fF by net, 20 fF where not given)
    and capacitors between nets."""
    lines = [f".subckt sram_array {' '.join(ports)}"]
    for index, net in enumerate(PORTS[:-2]):
        lines.append(f"c{index} {net} vss {loads.get(net, 20.0)}f")
    for index, (first, second, value) in enumerate(coupling):
        lines.append(f"cc{index} {first} {second} {value}f")
    lines.append(".ends sram_array")
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_loads(path, folder):
    result = subprocess.run([sys.executable, str(LOADS), str(path), "--out", str(folder)],
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout.splitlines(), result.stdout + result.stderr


def check(name, path, folder, status, figures=None, tolerance=0.01):
    code, found, lines, output = run_loads(path, folder / name)
    verdict = "array_loads: pass" if status == PASS else "array_loads: fail"
    ok = code == status and lines[-1:] == [verdict]
    for figure, value in (figures or {}).items():
        ok = ok and figure in found and abs(found[figure] - value) <= tolerance
    if not ok:
        print(f"--- {name}\n{output.rstrip()}")
    print(f"test {name}: {'pass' if ok else 'fail'}")


def extracted_case(folder):
    """The drawn array, extracted by signoff as its other checks see it,
    must hold both limits."""
    gds = ROOT / "build" / "layout" / "sram_array.gds"
    if not gds.is_file():
        print(f"--- extracted_array_loads\nno {gds}: run make layout first")
        print("test extracted_array_loads: fail")
        return
    result = subprocess.run(["signoff", "extract", "signoff/sram_array.toml"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        print(f"--- extracted_array_loads\n{result.stdout}{result.stderr}")
        print("test extracted_array_loads: fail")
        return
    check("extracted_array_loads", ROOT / "build" / "extracted" / "sram_array.spice", folder, PASS)


def main():
    with tempfile.TemporaryDirectory() as work:
        folder = Path(work)

        # 40 fF on bl0 and 20 fF elsewhere, 5 fF between bl1 and blb1: each
        # of the pair sees the other held, so both read 25 fF
        known = netlist(folder, "known", {"bl0": 40.0, "blb0": 40.0, "rwl": 20.5},
                        [("bl1", "blb1", 5.0)])
        check("loads_known", known, folder, PASS,
              {"bl0_ff": 40.0, "blb0_ff": 40.0, "bl1_ff": 25.0, "blb1_ff": 25.0,
               "bl2_ff": 20.0, "wl5_ff": 20.0, "rwl_ff": 20.5,
               "bitline_pair_max_pct": 0.0, "rwl_against_wordline_max_pct": 2.5})

        # a pair 0.6% apart fails, and the worst column is picked whichever
        # of bl and blb is heavier and whichever column comes first
        heavy_blb = netlist(folder, "heavy_blb", {"blb3": 20.12})
        check("pair_over_limit", heavy_blb, folder, FAIL,
              {"bitline_pair_max_pct": 0.6, "bitline_pair_worst_column": 3,
               "column3_blb_over_bl_pct": 0.6})
        first = netlist(folder, "worst_later", {"blb3": 20.06, "bl9": 20.16})
        check("pair_worst_later", first, folder, FAIL,
              {"bitline_pair_max_pct": 0.794, "bitline_pair_worst_column": 9,
               "column9_blb_over_bl_pct": -0.794})
        second = netlist(folder, "worst_first", {"blb3": 20.16, "bl9": 20.06})
        check("pair_worst_first", second, folder, FAIL,
              {"bitline_pair_max_pct": 0.8, "bitline_pair_worst_column": 3})
        within = netlist(folder, "pair_within", {"blb12": 20.08})
        check("pair_within_limit", within, folder, PASS, {"bitline_pair_max_pct": 0.4})

        # rwl 6% light against every wordline fails, 4% heavy passes, and the
        # worst wordline is the one farthest from rwl
        light = netlist(folder, "rwl_light", {"rwl": 18.8})
        check("rwl_over_limit", light, folder, FAIL, {"rwl_against_wordline_max_pct": 6.0})
        heavy = netlist(folder, "rwl_heavy", {"rwl": 20.8})
        check("rwl_within_limit", heavy, folder, PASS, {"rwl_against_wordline_max_pct": 4.0})
        spread = netlist(folder, "rwl_spread", {"rwl": 20.0, "wl7": 21.5, "wl15": 19.2})
        check("rwl_worst_wordline", spread, folder, FAIL,
              {"rwl_against_wordline_max_pct": 6.977, "rwl_worst_wordline": 7})

        # inputs that must not pass
        check("missing_netlist", folder / "none.spice", folder, ERROR)
        garbled = folder / "garbled.spice"
        garbled.write_text("this is not a netlist\n")
        check("garbled_netlist", garbled, folder, ERROR)
        swapped = netlist(folder, "swapped", {}, ports=PORTS[1:2] + PORTS[:1] + PORTS[2:])
        check("ports_out_of_order", swapped, folder, ERROR)

        extracted_case(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
