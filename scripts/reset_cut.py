#!/usr/bin/env python3
"""The reset_cut bench: rst_n falls inside a read and inside a write, on the
whole macro at one corner and in the timed model with the same pin times."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_array import word_value  # noqa: E402
from gen_stimulus import (EDGE_PS, FIRST_EDGE_NS, INPUT_DELAY_NS, PERIOD_NS, PIN_FF,  # noqa: E402
                          RESET_EDGE_NS, SAMPLE_BEFORE_NS, SOURCE_OHMS, clock, pin, pin_levels)
from timed_model import (RunError, read_waveforms, run_deck, spiceinit, value_at,  # noqa: E402
                         write_macro_state)

# signoff starts a command in the project's root
ROOT = Path.cwd()
DECKS = ROOT / "benches" / "reset_cut"

PATTERN = "half_inverse"
BITS = 16
WORDS = 16

# (ce, we, address, data) of each cycle after the reset edge
CYCLES = (
    (1, 0, 0, 0),
    (1, 1, 15, 0x5555),
)

# rst_n at its pin this long after the clk pin, by cycle, and back high with
# the next inputs
CUTS = {0: 0.85, 1: 0.75}

# dout starts with word 5, the complement of word 0, as after a read of it.
# Word 15 holds the complement of what is written over it.
DOUT_START = word_value(PATTERN, 5)

# dout compared at the first edge and late in the cut read. The array is
# compared at the end.
SAMPLES = {"start": FIRST_EDGE_NS, "cut_read": FIRST_EDGE_NS + PERIOD_NS - SAMPLE_BEFORE_NS}

STOP_NS = FIRST_EDGE_NS + len(CYCLES) * PERIOD_NS
PRINTED = ("model_wrong_bits", "model_unknown_bits", "transistor_undefined_bits")


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


# Pin times

def reset_source():
    """rst_n low across the reset edge, then low from each cut to the next inputs."""
    edge = EDGE_PS / 1000
    points = [(0.0, "0"), (RESET_EDGE_NS + INPUT_DELAY_NS, "0"), (RESET_EDGE_NS + INPUT_DELAY_NS + edge, "{vdd}")]
    for cycle, cut in sorted(CUTS.items()):
        fall = edge_ns(cycle) + cut
        release = edge_ns(cycle) + INPUT_DELAY_NS
        points += [(fall - edge / 2, "{vdd}"), (fall + edge / 2, "0"), (release, "0"), (release + edge, "{vdd}")]
    text = " ".join(f"{t:.3f}n {v}" for t, v in points)
    return (f"vrst_n rst_n_source 0 pwl({text})\n"
            f"rrst_n rst_n_source rst_n {SOURCE_OHMS}\n"
            f"crst_n rst_n vss {PIN_FF}f\n")


def write_stimulus(folder):
    """The deck's pin sources, and the output latches holding DOUT_START."""
    lines = ["* Written by scripts/reset_cut.py\n", clock(len(CYCLES) + 1),
             f"rclk clk_source clk {SOURCE_OHMS}\n", f"cclk clk vss {PIN_FF}f\n", reset_source()]
    lines += [pin(name, values) for name, values in pin_levels(CYCLES).items()]
    for bit in range(BITS):
        high = (DOUT_START >> bit) & 1
        lines.append(f".ic v(xperiphery.xout{bit}.hold)={'{vdd}' if high else 0}"
                     f" v(xperiphery.xout{bit}.hold_b)={0 if high else '{vdd}'}\n")
    (folder / "stimulus.inc").write_text("".join(lines))


def model_events():
    """The model's pin changes at the deck's mid-rail times, as (ns, statement)."""
    half_edge = EDGE_PS / 2000
    events = []
    for cycle in range(len(CYCLES) + 1):
        rising = RESET_EDGE_NS + cycle * PERIOD_NS
        events += [(rising, "clk = 1'b1;"), (rising + PERIOD_NS / 2, "clk = 1'b0;")]
    events.append((RESET_EDGE_NS + INPUT_DELAY_NS + half_edge, "rst_n = 1'b1;"))
    for cycle, cut in CUTS.items():
        events.append((edge_ns(cycle) + cut, "rst_n = 1'b0;"))
        events.append((edge_ns(cycle) + INPUT_DELAY_NS + half_edge, "rst_n = 1'b1;"))
    names = {"ce": "ce", "we": "we"}
    names.update({f"addr{bit}": f"addr[{bit}]" for bit in range(4)})
    names.update({f"din{bit}": f"din[{bit}]" for bit in range(BITS)})
    for name, values in pin_levels(CYCLES).items():
        events.append((0.0, f"{names[name]} = 1'b{values[0]};"))
        for cycle in range(1, len(values)):
            if values[cycle] != values[cycle - 1]:
                change = RESET_EDGE_NS + (cycle - 1) * PERIOD_NS + INPUT_DELAY_NS + half_edge
                events.append((change, f"{names[name]} = 1'b{values[cycle]};"))
    for name, moment in SAMPLES.items():
        events.append((moment, f'$display("sample {name} = %b", dout);'))
    return sorted(events, key=lambda event: event[0])


def write_model_events(folder):
    """events.svh: the array and dout preloaded just after time zero, where
    the model's own start sets them unknown, then every pin change, the dout
    samples and the array at the end."""
    lines = ["// Written by scripts/reset_cut.py", "at(0.001);", f"dut.dout = 16'h{DOUT_START:04x};"]
    lines += [f"dut.memory[{word}] = 16'h{word_value(PATTERN, word):04x};" for word in range(WORDS)]
    moment = None
    for time_ns, statement in model_events():
        if time_ns != moment:
            lines.append(f"at({max(time_ns, 0.001):.4f});")
            moment = time_ns
        lines.append(statement)
    lines.append(f"at({STOP_NS:.4f});")
    lines += [f'$display("word {word} = %b", dut.memory[{word}]);' for word in range(WORDS)]
    (folder / "events.svh").write_text("\n".join(lines) + "\n")


# Runs

def run_model(folder):
    """The model in Icarus with its typical figures: dout at each sample and
    the array at the end, as bit strings MSB first."""
    binary = folder / "model_cut.vvp"
    sources = [ROOT / "model" / "sram16x16_model.sv", ROOT / "rtl" / "sram_ctrl.sv", DECKS / "model_cut.sv"]
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)] + [str(s) for s in sources]
    with open(folder / "model_cut.compile.log", "w") as output:
        if subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode:
            raise RunError("the model does not compile")
    log = folder / "model_cut.log"
    with open(log, "w") as output:
        if subprocess.run(["vvp", "-n", str(binary)], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode:
            raise RunError("the model's run did not finish")
    return model_words(log.read_text(errors="replace"))


def model_words(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(sample|word) (\w+) = ([01xz]{16})", line.strip())
        if match:
            found[f"{match.group(1)} {match.group(2)}"] = match.group(3)
    wanted = [f"sample {name}" for name in SAMPLES] + [f"word {word}" for word in range(WORDS)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"the model's log has no {missing[0]}")
    return found


def transistor_words(folder, log, vdd):
    """dout at each sample and every word at the end, as bit strings MSB first
    with '-' for a bit between the levels."""
    douts = [f"v(dout{bit})" for bit in range(BITS)]
    wave = read_waveforms(folder / "macro_cut.txt", douts)
    words = {}
    for name, moment in SAMPLES.items():
        at = moment * 1e-9
        levels = [value_at(wave["time"], wave[dout], at) for dout in reversed(douts)]
        words[f"sample {name}"] = "".join(bit_text(level, 0.8 * vdd, 0.2 * vdd) for level in levels)
    cells = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"cell (\d+) = (\S+)", line.strip())
        if match:
            cells[int(match.group(1))] = float(match.group(2))
    if sorted(cells) != list(range(WORDS * BITS)) or not all(math.isfinite(v) for v in cells.values()):
        raise RunError("the transistor run did not print every cell")
    for word in range(WORDS):
        words[f"word {word}"] = "".join(bit_text(cells[BITS * word + bit], vdd / 2, -vdd / 2)
                                        for bit in reversed(range(BITS)))
    return words


def bit_text(value, high, low):
    return "1" if value > high else "0" if value < low else "-"


def compare(model, transistor):
    """Bits where the model is defined and the transistors differ or sit between
    levels, bits the model leaves unknown, and transistor bits between levels."""
    wrong = unknown = undefined = 0
    for name, model_bits in model.items():
        for model_bit, transistor_bit in zip(model_bits, transistor[name]):
            if model_bit in "01":
                wrong += model_bit != transistor_bit
            else:
                unknown += 1
            undefined += transistor_bit == "-"
    return wrong, unknown, undefined


def measure(folder, header, netlist, vdd):
    spiceinit(folder)
    write_macro_state(folder, PATTERN)
    write_stimulus(folder)
    write_model_events(folder)

    model = run_model(folder)
    log = run_deck(DECKS / "macro_cut.sp", "macro_cut", folder, header, netlist,
                   {"$STOP": f"{STOP_NS:g}n"})
    transistor = transistor_words(folder, log, vdd)

    for side, words in (("model", model), ("transistor", transistor)):
        if words["sample start"] != f"{DOUT_START:016b}":
            raise RunError(f"the {side} run started with dout {words['sample start']}")
    for name in model:
        if model[name] != transistor[name]:
            print(f"{name}: model {model[name]}, transistors {transistor[name]}")
    wrong, unknown, undefined = compare(model, transistor)
    return {"model_wrong_bits": wrong, "model_unknown_bits": unknown, "transistor_undefined_bits": undefined}


def main():
    printed = {}
    status = 0
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        printed = measure(folder, header, netlist, vdd)
    except (RunError, KeyError, ValueError, OSError) as problem:
        print(f"reset_cut failed: {problem}")
        status = 1
    for name in PRINTED:
        value = printed.get(name, math.nan)
        print(f"{name} = {value:d}" if status == 0 else f"{name} = nan")
    return status


if __name__ == "__main__":
    sys.exit(main())
