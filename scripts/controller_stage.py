#!/usr/bin/env python3
"""The routed controller's clk pin to launch pin stage: its netlist, its runs and the table that controller.inc reads."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gen_stimulus
from crossings import CROSSINGS
from run_logs import logged_figures

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
CELL_NETLIST = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CELL_LIBERTY = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sram_ctrl" / "base"
NETLIST = ROOT / "spice" / "controller_stage.spice"
DECK = ROOT / "benches" / "controller_stage.sp"
TABLE = ROOT / "benches" / "controller_stage.inc"
RUNS = ROOT / "build" / "controller_stage"
CONFIG = ROOT / "signoff" / "sram16x16.toml"
LIMITS = ROOT / "signoff" / "sram16x16.limits.toml"

CLOCK_PORT = "clk"
LAUNCH_PORT = "launch"
# Benches that contain the controller run at every point of their rows
CONTROLLER_INCLUDE = "controller.inc"
# Figures of one stage run
FIGURES = ("stage_ps", "launch_rise_ps", "launch_fall_ps", "launch_load_ff")
LOAD_SUBCKT = "macro_launch_load"
# Points of the datasheet's runs and plots (scripts/datasheet_runs.py,
# scripts/plot_supply.py): the supply sweep at tt and the standard-cell
# library conditions
DATASHEET_POINTS = [("tt", 1.0, 27), ("tt", 1.08, 27), ("tt", 1.32, 27),
                    ("ss", 1.08, 125), ("tt", 1.2, 25), ("ff", 1.32, -40)]
# Fast and cold, where the end-of-read race between done_w and done is
# closest, kept whether or not a row runs there
EXTRA_POINTS = [("ff", 1.32, -20)]
# The points of one process and supply that controller.inc tells apart by temperature
SLOTS = 3


def spice_name(name):
    """A Verilog or SPEF name as a SPICE node or instance name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def plain(name):
    """A name without escapes, as Verilog and SPEF both spell it."""
    return name.replace("\\", "").strip()


# Kit cells

def cell_ports():
    """Subcircuit port order of every kit cell."""
    ports = {}
    for line in CELL_NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def output_pins():
    """Output pins of every kit cell, from the typical Liberty."""
    outputs = {}
    cell = pin = None
    for line in CELL_LIBERTY.read_text().splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", line)
        if match:
            cell = match.group(1)
            outputs[cell] = set()
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", line)
        if match:
            pin = match.group(1)
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?", line)
        if match and cell and pin and match.group(1) == "output":
            outputs[cell].add(pin)
    return outputs


# Routed netlist and parasitics

def read_verilog(path):
    """Ports and instances of the flow's flat netlist. Instances map name to (cell, {pin: net})."""
    text = re.sub(r"//[^\n]*", "", path.read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    body = text.split(";", 1)[1].rsplit("endmodule", 1)[0]
    ports = set()
    instances = {}
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout"):
            name = words[-1]
            match = re.match(r"\[(\d+):(\d+)\]", words[1]) if len(words) == 3 else None
            if match:
                high, low = int(match.group(1)), int(match.group(2))
                ports |= {f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)}
            else:
                ports.add(plain(name))
            continue
        if words[0] in ("wire", "assign", "supply0", "supply1"):
            if words[0] == "assign":
                raise ValueError(f"{path}: an assign statement is not handled: {statement}")
            continue
        match = re.match(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)\s*$", statement, flags=re.S)
        if not match:
            raise ValueError(f"{path}: cannot read statement: {statement[:80]}")
        cell, name, connections = match.groups()
        pins = {pin: plain(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)\s]*)\s*\)", connections)}
        instances[plain(name)] = (cell, pins)
    return ports, instances


def read_spef(path):
    """Total capacitance of each net in F, from the flow's SPEF."""
    names = {}
    totals = {}
    unit = None
    section = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            unit = float(words[1]) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "names"
        elif words[0] == "*D_NET":
            section = None
            net = names.get(words[1], words[1])
            totals[plain(net)] = float(words[2])
        elif section == "names" and words[0].startswith("*") and len(words) == 2:
            names[words[0]] = words[1]
    if unit is None:
        raise ValueError(f"{path}: no *C_UNIT")
    return {net: total * unit for net, total in totals.items()}


def drivers_and_loads(instances, outputs):
    """Per net, the driving (instance, pin) and the list of loading (instance, pin)."""
    drivers = {}
    loads = {}
    for name, (cell, pins) in instances.items():
        if cell not in outputs:
            raise ValueError(f"{cell} ({name}) is not in the kit's Liberty")
        for pin, net in pins.items():
            if not net:
                continue
            if pin in outputs[cell]:
                drivers[net] = (name, pin)
            else:
                loads.setdefault(net, []).append((name, pin))
    return drivers, loads


def trace_path(instances, outputs, drivers):
    """Instances from the clock port to the launch port, in order, with the nets between them.

    We walk back from the launch port through single-input cells to the
    flop, then from its clock pin through single-input cells to the clock port.
    """
    def back_through_buffers(net, stop):
        chain = []
        while net in drivers:
            name, pin = drivers[net]
            cell, pins = instances[name]
            inputs = [p for p in pins if p not in outputs[cell] and pins[p]]
            if stop(cell, pins):
                return chain, name
            if len(inputs) != 1:
                raise ValueError(f"{name} ({cell}) on the path has inputs {inputs}; only buffers and inverters are expected")
            chain.append(name)
            net = pins[inputs[0]]
        return chain, net

    def is_flop(cell, pins):
        return "CLK" in pins

    output_chain, flop = back_through_buffers(LAUNCH_PORT, is_flop)
    if flop not in instances:
        raise ValueError(f"no flop drives {LAUNCH_PORT} through buffers")
    clock_chain, start = back_through_buffers(instances[flop][1]["CLK"], lambda cell, pins: False)
    if start != CLOCK_PORT:
        raise ValueError(f"the launch flop's clock traces back to {start}, not {CLOCK_PORT}")
    path = list(reversed(clock_chain)) + [flop] + list(reversed(output_chain))
    return path, flop


def macro_launch_load():
    """The macro's load on launch as a subcircuit: its input stage, that stage's fanout gates, and the wire."""
    timing = (ROOT / "spice" / "replica_timing.spice").read_text().splitlines()
    periphery = (ROOT / "spice" / "sram_periphery.spice").read_text().splitlines()
    devices = [line.split() for line in timing if line.lower().startswith("x") and len(line.split()) >= 6]
    first = [words for words in devices if words[2] == LAUNCH_PORT]
    if not first:
        raise ValueError("replica_timing has no device gated by launch")
    stage_outputs = {words[1] for words in first} | {words[3] for words in first}
    stage_outputs -= {"vdd", "vss"}
    fanout = [words for words in devices if words[2] in stage_outputs and words not in first]
    wires = [line.split() for line in periphery
             if line.lower().startswith("c") and LAUNCH_PORT in line.split()[1:3]]
    if len(wires) != 1:
        raise ValueError("sram_periphery must carry exactly one wire capacitor on launch")

    def rename(node):
        return node if node in (LAUNCH_PORT, "vdd", "vss") else f"macro_{node}"

    lines = [f".subckt {LOAD_SUBCKT} {LAUNCH_PORT} vdd vss",
             "* The macro's launch input stage and its fanout gates (replica_timing)"]
    for words in first + fanout:
        lines.append(" ".join([words[0]] + [rename(node) for node in words[1:5]] + words[5:]))
    wire = wires[0]
    lines.append("* Wire from the controller to the macro's edge (sram_periphery)")
    lines.append(" ".join([wire[0]] + [rename(node) for node in wire[1:3]] + wire[3:]))
    lines.append(f".ends {LOAD_SUBCKT}")
    return lines


def write_netlist(results=FLOW_RESULTS, netlist=NETLIST):
    ports, instances = read_verilog(results / "6_final.v")
    if not {CLOCK_PORT, LAUNCH_PORT} <= ports:
        raise ValueError(f"the routed netlist lacks the port {CLOCK_PORT} or {LAUNCH_PORT}")
    wire_caps = read_spef(results / "6_final.spef")
    outputs = output_pins()
    kit_ports = cell_ports()
    drivers, loads = drivers_and_loads(instances, outputs)
    path, flop = trace_path(instances, outputs, drivers)

    # Nets along the path, from the clock port to the launch port
    nets = [CLOCK_PORT]
    for name in path:
        cell, pins = instances[name]
        output = [pin for pin in pins if pin in outputs[cell]]
        nets.append(pins["Q" if name == flop else output[0]])
    if nets[-1] != LAUNCH_PORT:
        raise ValueError(f"the path ends on {nets[-1]}, not {LAUNCH_PORT}")

    def instance_line(name, connect):
        cell, pins = instances[name]
        if cell not in kit_ports:
            raise ValueError(f"{cell} has no subcircuit in the kit's netlist")
        nodes = []
        for port in kit_ports[cell]:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("vss")
            else:
                nodes.append(connect(port, pins.get(port)))
        return f"x{spice_name(name)} {' '.join(nodes)} {cell}"

    path_nets = set(nets)
    lines = [f"* Generated by scripts/controller_stage.py from the routed controller (build/flow,",
             "* 6_final.v and 6_final.spef); edit the script, not this file",
             "* Path: " + " -> ".join([CLOCK_PORT] + [f"{name} ({instances[name][0]})" for name in path] + [LAUNCH_PORT]),
             "",
             "* Clock source of the macro benches (scripts/gen_stimulus.py)",
             f".param stage_clock_ohms = {gen_stimulus.SOURCE_OHMS}",
             f".param stage_clock_edge = {gen_stimulus.EDGE_PS}p",
             f".param stage_clock_pin = {gen_stimulus.PIN_FF}f",
             "",
             f".subckt controller_stage {CLOCK_PORT} {LAUNCH_PORT} flop_inputs vdd vss"]

    for name in path:
        cell, pins = instances[name]

        def connect(port, net, name=name, cell=cell):
            if port in outputs[cell]:
                return spice_name(net) if net in path_nets else f"open_{spice_name(name)}_{port}"
            if net in path_nets:
                return spice_name(net)
            # The flop's data and reset come from the deck, which holds them high over the edge
            return "flop_inputs"

        lines.append(f"* {name}, {cell}")
        lines.append(instance_line(name, connect))

    lines.append("")
    lines.append("* Routed loads of each net on the path: wire from the flow's extraction,")
    lines.append("* and every other cell on the net, its other inputs low and outputs open")
    placed = set(path)
    for net in nets:
        if net not in wire_caps:
            raise ValueError(f"net {net} has no parasitics in 6_final.spef")
        lines.append(f"c_wire_{spice_name(net)} {spice_name(net)} vss {wire_caps[net] * 1e15:.3f}f")
        for name, pin in sorted(loads.get(net, [])):
            if name in placed:
                continue
            placed.add(name)
            cell, pins = instances[name]

            def connect(port, other, name=name, cell=cell):
                if other in path_nets:
                    return spice_name(other)
                if port in outputs[cell]:
                    return f"open_{spice_name(name)}_{port}"
                return "vss"

            lines.append(instance_line(name, connect))

    lines.append("")
    lines.append("* The macro behind the launch pin, through a 0 V probe that measures its charge")
    lines.append(f"vlaunch_load {LAUNCH_PORT} launch_load 0")
    lines.append(f"xmacro launch_load vdd vss {LOAD_SUBCKT}")
    lines.append(".ends controller_stage")
    lines.append("")
    lines += macro_launch_load()
    netlist.write_text("\n".join(lines) + "\n")
    print(f"wrote {netlist}: {len(path)} cells on the path, {len(nets)} nets")


# Points and runs

def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def points():
    """Every (corner, vdd, temp) at which a bench with the controller runs."""
    known = corners()
    found = [(name, corner["vdd"], corner["temp"]) for name, corner in known.items()]

    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    with_controller = {bench["name"] for bench in config.get("bench", [])
                       if "deck" in bench and CONTROLLER_INCLUDE in (ROOT / bench["deck"]).read_text()}
    for row in limits.get("spec", []) + config.get("spec", []):
        if row["figure"].split(".")[0] not in with_controller:
            continue
        at = row.get("at", {})
        for corner in row.get("corners", list(known)):
            supplies = at.get("vdd", known[corner]["vdd"])
            temps = at.get("temp", known[corner]["temp"])
            for vdd in supplies if isinstance(supplies, list) else [supplies]:
                for temp in temps if isinstance(temps, list) else [temps]:
                    found.append((corner, vdd, temp))
    found += [(corner, float(vdd), float(temp)) for corner, vdd, temp in CROSSINGS]
    found += [(corner, float(vdd), float(temp)) for corner, vdd, temp in DATASHEET_POINTS]
    found += [(corner, float(vdd), float(temp)) for corner, vdd, temp in EXTRA_POINTS]

    unique = []
    for corner, vdd, temp in found:
        point = (corner, float(vdd), float(temp))
        if point not in unique:
            unique.append(point)
    return unique


def point_name(corner, vdd, temp):
    return f"{corner}_{vdd:g}V_{temp:g}C".replace("-", "m")


def header(corner, vdd, temp):
    """Models, options, temperature and supply, as a signoff deck's header gives them."""
    settings = corners()[corner]
    process = settings["process"]
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    res, cap, hbt = (settings.get(key, "typ") for key in ("res", "cap", "hbt"))
    diode = process if process in ("tt", "ss", "ff") else "tt"
    return "\n".join([
        f"* run at {corner}, {vdd:g} V, {temp:g} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option {options}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        ""])


def simulate(point):
    corner, vdd, temp = point
    folder = RUNS / point_name(*point)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(*point))
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), PDK="ihp-sg13g2",
                       PDK_ROOT=str(PDK_ROOT))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    figures = logged_figures(folder / "run.log")
    values = {name: figures.get(name, math.nan) for name in FIGURES}
    if status != 0:
        values = {name: math.nan for name in FIGURES}
    return point, values


def process_params():
    """Each process's lv MOS ctl parameters, which tell the corner libraries apart."""
    found = {}
    section = None
    for line in (MODELS / "cornerMOSlv.lib").read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            section = words[1].lower()
        elif len(words) >= 2 and words[0].lower() == ".endl":
            section = None
        elif section and re.fullmatch(r"mos_(tt|ss|ff|sf|fs)", section):
            match = re.match(r"\s*\.param\s+sg13g2_lv_(nmos|pmos)_ctl\s*=\s*(\S+)", line)
            if match:
                found.setdefault(section[4:], {})[match.group(1)] = float(match.group(2))
    return found


def write_table(results):
    params = process_params()
    by_group = {}
    for (corner, vdd, temp), values in results:
        process = corners()[corner]["process"]
        by_group.setdefault((process, vdd), []).append((temp, corner, values))
    for (process, vdd), rows in by_group.items():
        if len(rows) > SLOTS:
            raise ValueError(f"{process} at {vdd} V has {len(rows)} temperatures, controller.inc reads {SLOTS}")

    lines = ["* Generated by scripts/controller_stage.py from runs of benches/controller_stage.sp",
             "* under build/controller_stage; edit the script, not this file",
             "*",
             "* corner | vdd V | temp C | stage ps | launch rise ps | launch fall ps | launch load fF"]
    for (corner, vdd, temp), values in results:
        lines.append(f"* {corner} | {vdd:g} | {temp:g} | "
                     + " | ".join(f"{values[name]:.2f}" if name.endswith("_ff") else f"{values[name]:.1f}"
                                  for name in FIGURES))

    lines += ["", "* This run's process and supply, the process told by its corner library's ctl parameters"]
    groups = {}
    for process, vdd in sorted(by_group):
        name = f"ctrl_{process}_{vdd:g}v".replace(".", "p")
        groups[(process, vdd)] = name
        nmos, pmos = params[process]["nmos"], params[process]["pmos"]
        lines.append(f".param {name} = {{abs(sg13g2_lv_nmos_ctl - {nmos}) < 1e-4"
                     f" && abs(sg13g2_lv_pmos_ctl - {pmos}) < 1e-4 && abs(vdd - {vdd:g}) < 1e-4}}")

    # Each slot holds one temperature of this run's process and supply. A
    # slot that no point fills keeps a temperature that no run reaches.
    columns = {"temp": None, "stage": ("stage_ps", 1e-12), "rise": ("launch_rise_ps", 1e-12),
               "fall": ("launch_fall_ps", 1e-12), "load": ("launch_load_ff", 1e-15)}
    for slot in range(SLOTS):
        lines += ["", f"* Slot {slot + 1}, temperature in C, stage, launch edges (20 to 80 %) and load in s and F"]
        for key, column in columns.items():
            expression = "1000" if key == "temp" else "0"
            for group, rows in sorted(by_group.items(), reverse=True):
                if slot >= len(rows):
                    continue
                temp, corner, values = sorted(rows)[slot]
                value = f"{temp:g}" if column is None else f"{values[column[0]] * column[1]:.4g}"
                expression = f"{groups[group]} ? {value} : {expression}"
            lines.append(f".param ctrl_slot{slot + 1}_{key} = {{{expression}}}")
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}")


def run_table(jobs):
    if not NETLIST.exists():
        raise SystemExit(f"{NETLIST} is missing, so run this script with 'netlist' after make flow")
    wanted = points()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(simulate, wanted))
    failed = [point for point, values in results if any(math.isnan(values[name]) for name in FIGURES)]
    print("corner  vdd V  temp C  " + "  ".join(FIGURES))
    for (corner, vdd, temp), values in results:
        print(f"{corner:6s} {vdd:6g} {temp:7g}  " + "  ".join(f"{values[name]:8.1f}" for name in FIGURES))
    if failed:
        for point in failed:
            print(f"stage run failed at {point}: see {RUNS / point_name(*point) / 'run.log'}")
        return 1
    write_table(results)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=("netlist", "table", "all"), default="all")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args()
    if args.step in ("netlist", "all"):
        write_netlist()
    if args.step in ("table", "all"):
        return run_table(args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
