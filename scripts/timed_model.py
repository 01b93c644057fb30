#!/usr/bin/env python3
"""The timed_model bench: the model's block runs at one corner, its parameter
file, a read of the model in Icarus and a read of the whole macro."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_array import word_value  # noqa: E402
from gen_stimulus import FIRST_EDGE_NS, PERIOD_NS  # noqa: E402
from run_logs import logged_figures  # noqa: E402

# signoff starts a command in the project's root, which is a patched copy
# when it runs a fault
ROOT = Path.cwd()
DECKS = ROOT / "benches" / "timed_model"

# clk pin to launch pin of the routed controller, in kit standard cells
CONTROLLER_STAGE_DECK = ROOT / "benches" / "controller_stage.sp"
CONTROLLER_STAGE_FIGURE = "stage_ps"

DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("vdd", "vss")
BITS = 16
ROWS = 16

# Instances of the cuts in the decks, for their cells' initial states
ROW_INSTANCE = "xrow_cells"
COLUMN_INSTANCE = "xcolumn_cells"
COLUMNS_RUN = (0, 1)

PRINTED = ("access_error_pct", "model_access_ns", "transistor_access_ns",
           "model_read_energy_pj", "transistor_read_energy_pj", "model_write_energy_pj",
           "controller_ns", "launch_to_wordline_ns", "wordline_to_sae_ns", "sae_to_dout_ns",
           "transistor_launch_ns", "transistor_wordline_ns", "transistor_sae_ns")


class RunError(Exception):
    """A simulation or a measurement that did not give its figure."""


# Waveforms

def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by name. Every name asked for must be there."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path.name}: fewer than two points")
    header = lines[0]
    for name in names:
        if name not in header:
            raise RunError(f"{path.name}: no column {name}")
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise RunError(f"{path.name}: line {number} has {len(row)} values for {len(header)} columns")
        for name, text in zip(header, row):
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{path.name}: line {number}: {text!r} is no number") from None
            if not math.isfinite(value):
                raise RunError(f"{path.name}: line {number}: {text}")
            columns[name].append(value)
    times = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RunError(f"{path.name}: time does not increase")
    columns["time"] = times
    return columns


def crossing(times, values, level, rising, after=-math.inf):
    """First time after `after` at which the waveform crosses `level` upwards
    (rising) or downwards, interpolated between points."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        before, now = values[k - 1], values[k]
        if rising and before < level <= now or not rising and before > level >= now:
            at = times[k - 1] + (level - before) * (times[k] - times[k - 1]) / (now - before)
            if at > after:
                return at
    raise RunError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after:.4g} s")


def value_at(times, values, at):
    """Waveform value at one time, interpolated."""
    if not times[0] <= at <= times[-1]:
        raise RunError(f"{at:.4g} s lies outside the run")
    for k in range(1, len(times)):
        if times[k] >= at:
            share = (at - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def integral(times, values, start, end):
    """Trapezoidal integral of the waveform from start to end."""
    if not times[0] <= start < end <= times[-1]:
        raise RunError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, value_at(times, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def pwl_points(times, values, tolerance):
    """The fewest points, first and last kept, whose straight segments stay
    within `tolerance` of every point of the waveform."""
    kept = [0]
    start = 0
    while start < len(times) - 1:
        end = start + 1
        while end + 1 < len(times):
            candidate = end + 1
            slope = (values[candidate] - values[start]) / (times[candidate] - times[start])
            if all(abs(values[start] + slope * (times[k] - times[start]) - values[k]) <= tolerance
                   for k in range(start + 1, candidate)):
                end = candidate
            else:
                break
        kept.append(end)
        start = end
    return [(times[k], values[k]) for k in kept]


def pwl_source(name, net, points):
    """A PWL voltage source from vss-referenced points."""
    pairs = [f"{t:.6e} {v:.6e}" for t, v in points]
    lines = [f"v{name} {net} 0 pwl("]
    for first in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[first:first + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# Extracted array

def read_subckt(text, name):
    """Ports and elements of one subcircuit of a flat netlist. Elements are
    ('X', name, [drain, gate, source, bulk], line) for the kit's MOS devices
    and ('C', name, [a, b], line) for capacitors."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports = None
    elements = []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                ports = words[2:]
            continue
        if keyword == ".ends":
            return ports, elements
        kind = keyword[0]
        if kind == "x":
            if len(words) < 6 or words[5] not in DEVICE_MODELS:
                raise RunError(f"{name}: {words[0]} is not one of the kit's MOS devices")
            elements.append(("X", words[0], words[1:5], line))
        elif kind == "c":
            if len(words) < 4:
                raise RunError(f"{name}: {words[0]} is incomplete")
            elements.append(("C", words[0], words[1:3], line))
        else:
            raise RunError(f"{name}: {words[0]} is neither a MOS device nor a capacitor")
    raise RunError(f"no complete subcircuit {name}")


def cut(elements, name, ports, seeds):
    """A subcircuit of the devices reached from the seed nets, growing through
    every net that is not a port or a supply, and of the capacitors on the
    nets reached. A capacitor to a net outside the cut goes to vss, which is
    exact for a quiet net."""
    ports = list(ports)
    stops = set(ports) | set(SUPPLIES)
    reached = set(seeds)
    inside = set()
    devices = [e for e in elements if e[0] == "X"]
    grown = True
    while grown:
        grown = False
        for index, (_, _, nodes, _) in enumerate(devices):
            if index in inside or not reached & set(nodes[:3]):
                continue
            inside.add(index)
            for node in nodes[:3]:
                if node not in stops and node not in reached:
                    reached.add(node)
                    grown = True
    for seed in seeds:
        if not any(seed in devices[k][2][:3] for k in inside):
            raise RunError(f"{name}: no device on {seed}")
    lines = [f".subckt {name} {' '.join(ports)} {' '.join(SUPPLIES)}"]
    for index in sorted(inside):
        _, device, nodes, line = devices[index]
        if nodes[3] not in SUPPLIES:
            raise RunError(f"{name}: {device} has its bulk on {nodes[3]}")
        lines.append(line)
    known = reached | stops
    for kind, capacitor, nodes, line in elements:
        if kind != "C" or not reached & set(nodes):
            continue
        words = line.split()
        words[1:3] = [node if node in known else "vss" for node in nodes]
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", reached - set(seeds)


def net_capacitance(elements, net):
    """Every capacitance on one net, in farad."""
    total = 0.0
    for kind, capacitor, nodes, line in elements:
        if kind == "C" and net in nodes:
            total += spice_number(line.split()[3])
    return total


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)[a-z]*", text.lower())
    if not match:
        raise RunError(f"{text!r} is no SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cell_state(row, column):
    """True where the checkerboard holds 1 (q high) in a data cell."""
    return bool((word_value("checkerboard", row) >> column) & 1)


def state_lines(instance, cells, internal):
    lines = []
    for row, column in cells:
        q, qb = f"xr{row}c{column}_q", f"xr{row}c{column}_qb"
        if q not in internal or qb not in internal:
            raise RunError(f"cell r{row}c{column} has no nodes {q} and {qb} in the cut")
        high = cell_state(row, column)
        lines.append(f".ic v({instance}.{q})={'{vdd}' if high else 0} v({instance}.{qb})={0 if high else '{vdd}'}")
    return "\n".join(lines) + "\n"


def write_array_cuts(netlist, folder):
    """array_cut.inc with row 0, the replica column and data columns 0 and 1
    of the drawn array, and the initial states of their cells."""
    ports, elements = read_subckt(Path(netlist).read_text(errors="replace"), "sram_array")
    bitlines = [f"bl{c}" for c in range(BITS)] + [f"blb{c}" for c in range(BITS)]
    wordlines = [f"wl{r}" for r in range(ROWS)]
    for net in bitlines + wordlines + ["rwl", "rbl"]:
        if net not in ports:
            raise RunError(f"sram_array has no port {net}")

    row_text, row_nets = cut(elements, "array_row", ["wl0"] + bitlines, ["wl0"])
    replica_text, _ = cut(elements, "array_replica", ["rbl", "rwl"], ["rbl", "rwl"])
    column_bitlines = [f"{side}{c}" for c in COLUMNS_RUN for side in ("bl", "blb")]
    column_text, column_nets = cut(elements, "array_columns", column_bitlines + wordlines, column_bitlines)
    bitline_cap = sum(net_capacitance(elements, net) for net in bitlines) / len(bitlines)
    if not 1e-15 < bitline_cap < 1e-12:
        raise RunError(f"bitline capacitance {bitline_cap:.3g} F is implausible")

    header = "* Written by scripts/timed_model.py from the extracted sram_array\n"
    (folder / "array_cut.inc").write_text(
        header + f".param bitline_cap = {bitline_cap:.4e}\n" + row_text + replica_text + column_text)
    (folder / "row_state.inc").write_text(
        header + state_lines(ROW_INSTANCE, [(0, c) for c in range(BITS)], row_nets))
    (folder / "column_state.inc").write_text(
        header + state_lines(COLUMN_INSTANCE, [(r, c) for r in range(ROWS) for c in COLUMNS_RUN], column_nets))
    return bitline_cap


def write_macro_state(folder, pattern="checkerboard"):
    """A pattern's initial states and the cell probes, with the paths into
    the array rewritten to the extracted array's flat node names."""
    flat = re.compile(r"xarray\.(xr[0-9]+c[0-9]+)\.(q|qb)\b")
    text = ""
    for part in (f"{pattern}.ic", "cells_probe.inc"):
        source = (ROOT / "benches" / "state" / part).read_text()
        rewritten, count = flat.subn(r"xarray.\1_\2", source)
        if count < 2 * ROWS * BITS:
            raise RunError(f"{part}: {count} cell paths, not {2 * ROWS * BITS}")
        text += rewritten
    (folder / "macro_state.inc").write_text(text)


# Runs

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def log_problems(text):
    """Lines of an ngspice log that void a run: errors, an initial state on a
    node that does not exist, a stalled step. A singular matrix that gmin
    stepping then gets past is not one of them."""
    bad = re.compile(r"\berror\b|warning\s*:.*(\bic\b.*non-existent|\.ic\b)|timestep too small|aborted", re.I)
    return [line for line in text.splitlines() if bad.search(line)]


def run_deck(template, name, folder, header, netlist, values=None):
    """Fills in a deck's paths and any other values and runs it in ngspice.
    Any error voids the run."""
    text = Path(template).read_text()
    tokens = {"$HEADER": header, "$NETLIST": netlist, "$DIR": folder, "$ROOT": ROOT, **(values or {})}
    for token, value in tokens.items():
        text = text.replace(token, str(value))
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    problems = log_problems(log.read_text(errors="replace"))
    if status != 0 or problems:
        raise RunError(f"{name}: ngspice exit {status}" + (f", {problems[0].strip()}" if problems else ""))
    return log


def controller_stage(folder, header):
    """The routed controller's stage in ns. Its deck runs in place, reading
    the corner's header from SIGNOFF_HEADER and the kit's cells itself."""
    log = folder / "controller_stage.log"
    environment = dict(os.environ, SIGNOFF_HEADER=str(header))
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(CONTROLLER_STAGE_DECK)], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    stage = logged_figures(log).get(CONTROLLER_STAGE_FIGURE, math.nan) / 1000
    if status != 0 or not 0 < stage < 5:
        raise RunError(f"controller stage: ngspice exit {status}, {CONTROLLER_STAGE_FIGURE} = {stage * 1000}")
    return stage


def cycle_windows(times, clk, vdd):
    """Clock edges of the read and the write in the timing run."""
    half = vdd / 2
    first = FIRST_EDGE_NS * 1e-9
    period = PERIOD_NS * 1e-9
    read = crossing(times, clk, half, True, first - period / 2)
    write = crossing(times, clk, half, True, read + period / 2)
    return read, write, period


def timing_figures(path, vdd):
    """Stage delays, cycle end and energy of the timing path from the timing run."""
    names = ["v(clk)", "v(launch)", "v(wl0)", "v(sae)", "v(cycle_done)", "v(dout0)", "v(dout1)", "i(vvdd)"]
    wave = read_waveforms(path, names)
    times = wave["time"]
    half = vdd / 2
    read, write, period = cycle_windows(times, wave["v(clk)"], vdd)

    def edge(name, rising, after):
        return crossing(times, wave[f"v({name})"], half, rising, after)

    launch = edge("launch", True, read)
    wordline = edge("wl0", True, launch)
    sae = edge("sae", True, wordline)
    done = edge("cycle_done", True, launch)
    done_low = edge("cycle_done", False, done)
    write_launch = edge("launch", True, write)
    write_done = edge("cycle_done", True, write_launch)
    if not done_low < write:
        raise RunError("the read's cycle_done stays high into the write")
    if max(v for t, v in zip(times, wave["v(sae)"]) if write < t < write + period) > half:
        raise RunError("sae fired in the write")
    if value_at(times, wave["v(dout0)"], write) < 0.8 * vdd or value_at(times, wave["v(dout1)"], write) > 0.2 * vdd:
        raise RunError("the timing run read word 0 wrong")

    current = wave["i(vvdd)"]
    return {
        "clk_to_launch": launch - read,
        "launch_to_wordline": wordline - launch,
        "wordline_to_sae": sae - wordline,
        "launch_to_read_done": done - launch,
        "launch_to_write_done": write_done - write_launch,
        "clear_to_done_low": done_low - done,
        "read_energy": -vdd * integral(times, current, read, read + period),
        "write_energy": -vdd * integral(times, current, write, write + period),
    }


def write_replay(path, folder, vdd):
    """PWL sources that replay the timing run's control edges and data inputs."""
    nets = ["pre_b", "wden", "sae", "wl0"] + [f"din_l{c}" for c in COLUMNS_RUN]
    wave = read_waveforms(path, [f"v({net})" for net in nets])
    text = "* Written by scripts/timed_model.py from the timing run\n"
    for net in nets:
        points = pwl_points(wave["time"], wave[f"v({net})"], 1e-3 * vdd)
        text += pwl_source(f"replay_{net}", net, points)
    (folder / "replay.inc").write_text(text)


def column_figures(path, vdd):
    """sae to dout and a column's energy from the two-column run."""
    cells = [f"v({COLUMN_INSTANCE}.xr0c{c}_{side})" for c in COLUMNS_RUN for side in ("q", "qb")]
    wave = read_waveforms(path, ["v(sae)", "v(dout0)", "v(dout1)", "i(vvdd)"] + cells)
    times = wave["time"]
    half = vdd / 2
    read = FIRST_EDGE_NS * 1e-9
    period = PERIOD_NS * 1e-9
    write = read + period

    sae = crossing(times, wave["v(sae)"], half, True, read)
    rise = crossing(times, wave["v(dout0)"], half, True, sae)
    fall = crossing(times, wave["v(dout1)"], half, False, sae)
    if value_at(times, wave["v(dout0)"], write) < 0.8 * vdd or value_at(times, wave["v(dout1)"], write) > 0.2 * vdd:
        raise RunError("the column run read word 0 wrong")

    # Word 0 holds 1 and 0 in columns 0 and 1 until the write turns both over
    def stored(column, at):
        return (value_at(times, wave[f"v({COLUMN_INSTANCE}.xr0c{column}_q)"], at)
                - value_at(times, wave[f"v({COLUMN_INSTANCE}.xr0c{column}_qb)"], at))
    for column in COLUMNS_RUN:
        before = stored(column, write)
        after = stored(column, times[-1])
        expected = 1 if cell_state(0, column) else -1
        if not (before * expected > vdd / 2 and after * expected < -vdd / 2):
            raise RunError(f"cell r0c{column} was not read intact and then written")

    current = wave["i(vvdd)"]
    columns = len(COLUMNS_RUN)
    return {
        "sae_to_dout": max(rise, fall) - sae,
        "read_energy": -vdd * integral(times, current, read, write) / columns,
        "write_energy": -vdd * integral(times, current, write, write + period) / columns,
    }


def macro_figures(log, path, vdd):
    """Access, energy and stage edges of the transistor read."""
    figures = logged_figures(log)
    access = figures.get("access_ns", math.nan)
    energy = figures.get("energy_pj", math.nan)
    if not (math.isfinite(access) and math.isfinite(energy)):
        raise RunError("the transistor read gave no access or energy")
    douts = [f"v(dout{bit})" for bit in range(BITS)]
    wave = read_waveforms(path, ["v(clk)", "v(launch)", "v(wl0)", "v(xperiphery.sae)"] + douts)
    times = wave["time"]
    half = vdd / 2
    edge = crossing(times, wave["v(clk)"], half, True, FIRST_EDGE_NS * 1e-9 - PERIOD_NS * 0.5e-9)
    if read_word(times, [wave[name] for name in douts], edge + PERIOD_NS * 0.95e-9, vdd) != word_value("checkerboard", 0):
        raise RunError("the transistor read gave the wrong word")
    launch = crossing(times, wave["v(launch)"], half, True, edge)
    wordline = crossing(times, wave["v(wl0)"], half, True, launch)
    sae = crossing(times, wave["v(xperiphery.sae)"], half, True, wordline)
    return {"access": access, "energy": energy,
            "launch": (launch - edge) * 1e9, "wordline": (wordline - edge) * 1e9, "sae": (sae - edge) * 1e9}


def read_word(times, douts, at, vdd):
    """The word on dout at one time, or None where a bit is neither above
    0.8 vdd nor below 0.2 vdd."""
    word = 0
    for bit, values in enumerate(douts):
        level = value_at(times, values, at)
        if level > 0.8 * vdd:
            word |= 1 << bit
        elif level >= 0.2 * vdd:
            return None
    return word


MODEL_DEFINES = ("CONTROLLER_NS", "LAUNCH_TO_WORDLINE_NS", "WORDLINE_TO_SAE_NS", "SAE_TO_DOUT_NS",
                 "LAUNCH_TO_READ_DONE_NS", "LAUNCH_TO_WRITE_DONE_NS", "CLEAR_TO_DONE_LOW_NS",
                 "READ_ENERGY_PJ", "WRITE_ENERGY_PJ")


def corner_file(values, corner):
    """The model's parameter file: one define for each of its figures."""
    missing = [name for name in MODEL_DEFINES if name not in values]
    if missing:
        raise RunError(f"no model figure {missing[0]}")
    lines = [f"// Written by scripts/timed_model.py from the block runs at corner {corner}"]
    for name in MODEL_DEFINES:
        value = values[name]
        if not (math.isfinite(value) and 0 < value < 100):
            raise RunError(f"model figure {name} = {value}")
        lines.append(f"`define SRAM16X16_{name:<24} {value:.4f}")
    return "\n".join(lines) + "\n"


def run_model(folder, corner_path):
    """One read of the model in Icarus with the corner's parameter file."""
    binary = folder / "model_read.vvp"
    compile_log = folder / "model_read.compile.log"
    sources = [ROOT / "model" / "sram16x16_model.sv", ROOT / "rtl" / "sram_ctrl.sv", DECKS / "model_read.sv"]
    command = ["iverilog", "-g2012", f'-DSRAM16X16_CORNER="{corner_path}"', "-o", str(binary)]
    with open(compile_log, "w") as output:
        if subprocess.run(command + [str(s) for s in sources], stdout=output, stderr=subprocess.STDOUT).returncode:
            raise RunError("the model does not compile")
    log = folder / "model_read.log"
    with open(log, "w") as output:
        if subprocess.run(["vvp", "-n", str(binary)], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode:
            raise RunError("the model's read did not finish")
    figures = logged_figures(log)
    for name in ("model_access_ns", "model_read_energy_pj", "model_write_energy_pj"):
        if not math.isfinite(figures.get(name, math.nan)):
            raise RunError(f"the model's read gave no {name}")
    return figures


def measure(folder, header, netlist, corner, vdd):
    printed = {}
    spiceinit(folder)
    write_array_cuts(netlist, folder)
    write_macro_state(folder)

    # block runs
    controller = controller_stage(folder, header)
    run_deck(DECKS / "timing.sp", "timing", folder, header, netlist)
    timing = timing_figures(folder / "timing.txt", vdd)
    write_replay(folder / "timing.txt", folder, vdd)
    run_deck(DECKS / "columns.sp", "columns", folder, header, netlist)
    column = column_figures(folder / "columns.txt", vdd)

    values = {
        "CONTROLLER_NS": controller,
        "LAUNCH_TO_WORDLINE_NS": timing["launch_to_wordline"] * 1e9,
        "WORDLINE_TO_SAE_NS": timing["wordline_to_sae"] * 1e9,
        "SAE_TO_DOUT_NS": column["sae_to_dout"] * 1e9,
        "LAUNCH_TO_READ_DONE_NS": timing["launch_to_read_done"] * 1e9,
        "LAUNCH_TO_WRITE_DONE_NS": timing["launch_to_write_done"] * 1e9,
        "CLEAR_TO_DONE_LOW_NS": timing["clear_to_done_low"] * 1e9,
        "READ_ENERGY_PJ": (timing["read_energy"] + BITS * column["read_energy"]) * 1e12,
        "WRITE_ENERGY_PJ": (timing["write_energy"] + BITS * column["write_energy"]) * 1e12,
    }
    printed.update(controller_ns=values["CONTROLLER_NS"], launch_to_wordline_ns=values["LAUNCH_TO_WORDLINE_NS"],
                   wordline_to_sae_ns=values["WORDLINE_TO_SAE_NS"], sae_to_dout_ns=values["SAE_TO_DOUT_NS"])
    corner_path = folder / "sram16x16_corner.svh"
    corner_path.write_text(corner_file(values, corner))

    # the model in Icarus
    model = run_model(folder, corner_path)
    printed.update(model_access_ns=model["model_access_ns"], model_read_energy_pj=model["model_read_energy_pj"],
                   model_write_energy_pj=model["model_write_energy_pj"])

    # the whole macro on transistors
    log = run_deck(DECKS / "macro_read.sp", "macro_read", folder, header, netlist)
    macro = macro_figures(log, folder / "macro.txt", vdd)
    printed.update(transistor_access_ns=macro["access"], transistor_read_energy_pj=macro["energy"],
                   transistor_launch_ns=macro["launch"], transistor_wordline_ns=macro["wordline"],
                   transistor_sae_ns=macro["sae"])
    printed["access_error_pct"] = 100 * abs(model["model_access_ns"] - macro["access"]) / macro["access"]
    return printed


def main():
    printed = {}
    status = 0
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        printed = measure(folder, header, netlist, corner, vdd)
    except (RunError, KeyError, ValueError, OSError) as problem:
        print(f"timed_model failed: {problem}")
        status = 1
    for name in PRINTED:
        value = printed.get(name, math.nan)
        print(f"{name} = {value:.5g}" if status == 0 and math.isfinite(value) else f"{name} = nan")
    return status


if __name__ == "__main__":
    sys.exit(main())
