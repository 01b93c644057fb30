#!/usr/bin/env python3
"""Known answers and broken inputs for the reset_cut bench's comparison and pin times."""
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import reset_cut as rc  # noqa: E402
import timed_model as tm  # noqa: E402

rc.ROOT = ROOT
rc.DECKS = ROOT / "benches" / "reset_cut"
WORK = Path(tempfile.mkdtemp())
VDD = 1.2


def report(name, passed):
    print(f"test {name}: {'pass' if passed else 'fail'}")


def fails(action):
    try:
        action()
    except tm.RunError:
        return True
    return False


def mid_rail_times(source_line):
    """Times at which a PWL of 0 and {vdd} points crosses mid-rail, in ns."""
    pairs = re.findall(r"([0-9.]+)n (0|\{vdd\})", source_line)
    points = [(float(t), 0.0 if v == "0" else 1.0) for t, v in pairs]
    return [round((t0 + t1) / 2, 4) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


# Comparison: a defined model bit must equal the transistors'
model = {"sample a": "01x1", "word 0": "0011"}
transistor = {"sample a": "0101", "word 0": "0-10"}
report("reset_cut_compare", rc.compare(model, transistor) == (2, 1, 1))
report("reset_cut_compare_between_levels", rc.compare({"sample a": "0101", "word 0": "0110"}, transistor) == (1, 0, 1))
report("reset_cut_bit_levels", [rc.bit_text(v, 0.96, 0.24) for v in (1.1, 0.6, 0.1)] == ["1", "-", "0"])

# The model's log: every sample and word, or the run is void
lines = [f"sample {name} = {'x' * 16}" for name in rc.SAMPLES]
lines += [f"word {word} = {'01' * 8}" for word in range(rc.WORDS)]
words = rc.model_words("\n".join(lines))
report("reset_cut_model_log", words["word 3"] == "01" * 8 and words["sample cut_read"] == "x" * 16)
report("reset_cut_model_log_short", fails(lambda: rc.model_words("\n".join(lines[:-1]))))
report("reset_cut_model_log_garbled", fails(lambda: rc.model_words("\n".join(lines[:-1] + ["word 15 = 0101"]))))

# The model's rst_n and clk change where the deck's pins cross mid-rail
rc.write_stimulus(WORK)
rc.write_model_events(WORK)
stimulus = (WORK / "stimulus.inc").read_text()
events = rc.model_events()
for pin in ("rst_n", "clk", "addr0", "we"):
    source = next(line for line in stimulus.splitlines() if line.startswith(f"v{pin} "))
    name = {"addr0": "addr[0]"}.get(pin, pin)
    moments = [round(t, 4) for t, statement in events if statement.startswith(f"{name} = ") and t > 0]
    report(f"reset_cut_pin_times_{pin}", bool(moments) and moments == mid_rail_times(source))
report("reset_cut_cuts_in_access",
       all(rc.edge_ns(cycle) < rc.edge_ns(cycle) + cut < rc.edge_ns(cycle) + 1.5 for cycle, cut in rc.CUTS.items()))

# Transistor words from a run's dout waveforms and cell lines
header = ["time", "v(clk)"] + [f"v(dout{bit})" for bit in range(rc.BITS)]
rows = [" ".join(header)]
for t in (0.0, rc.STOP_NS * 1e-9):
    levels = [VDD if bit % 2 == 0 else 0.0 for bit in range(rc.BITS)]
    levels[15] = 0.6
    rows.append(" ".join(f"{v:.6e}" for v in [t, 0.0] + levels))
(WORK / "macro_cut.txt").write_text("\n".join(rows) + "\n")
log = WORK / "macro_cut.log"
log.write_text("\n".join(f"cell {index} = {VDD if index % 16 == 0 else -VDD:.5e}" for index in range(256)) + "\n")
seen = rc.transistor_words(WORK, log, VDD)
report("reset_cut_transistor_dout", seen["sample cut_read"] == "-" + "10" * 7 + "1")
report("reset_cut_transistor_cells", seen["word 2"] == "0" * 15 + "1")
log.write_text("\n".join(f"cell {index} = 1.2" for index in range(255)) + "\n")
report("reset_cut_transistor_cells_missing", fails(lambda: rc.transistor_words(WORK, log, VDD)))
log.write_text("\n".join(f"cell {index} = {'nan' if index == 7 else 1.2}" for index in range(256)) + "\n")
report("reset_cut_transistor_cells_nan", fails(lambda: rc.transistor_words(WORK, log, VDD)))
