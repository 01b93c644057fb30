#!/usr/bin/env python3
"""controller.inc picks each row of the stage table by corner library, vdd and temperature, and stops where none fits."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import controller_stage  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
TABLE = ROOT / "benches" / "controller_stage.inc"
MISSING_ROW = "Error: no row of benches/controller_stage.inc fits"

INPUTS = (["clk", "rst_n", "ce", "we", "cycle_done"] + [f"addr{bit}" for bit in range(4)]
          + [f"din{bit}" for bit in range(16)])
# The bridge's ramp from a 20 to 80 % edge
RAMP = 1 / 0.6


def resistance(vdd):
    """controller.inc's output resistance, picked from vdd."""
    return 4.32e3 if vdd < 1.14 else 1.83e3 if vdd > 1.26 else 2.74e3


def processes():
    with open(ROOT / "signoff" / "sram16x16.limits.toml", "rb") as handle:
        return {corner["name"]: corner["process"] for corner in tomllib.load(handle)["corner"]}


def table_rows(text=None):
    """(corner, vdd, temp, stage, rise, fall, load) from the table's comment rows, in s and F."""
    rows = []
    for line in (TABLE.read_text() if text is None else text).splitlines():
        match = re.match(r"\* (\w+) \| ([\d.]+) \| (-?[\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+)$", line)
        if match:
            corner = match.group(1)
            vdd, temp = float(match.group(2)), float(match.group(3))
            stage, rise, fall = (float(match.group(k)) * 1e-12 for k in (4, 5, 6))
            rows.append((corner, vdd, temp, stage, rise, fall, float(match.group(7)) * 1e-15))
    return rows


def coverage(rows, wanted):
    """Points that the script runs but the table lacks, and rows that no point asks for."""
    have = [(corner, vdd, temp) for corner, vdd, temp, *_ in rows]
    missing = [point for point in wanted if point not in have]
    extra = [point for point in have if point not in wanted]
    return missing, extra


def run(folder, process, vdd, temp, controller):
    """Runs an operating point of the controller alone; returns exit status and log."""
    sources = "\n".join(f"v{name} {name} 0 0" for name in INPUTS)
    deck = f"""Controller stage row pick
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}
.temp {temp:g}
.param vdd = {vdd:g}
.param controller_library = "{ROOT}/build/sram_ctrl_cosim.so"
.include {controller}
{sources}
.control
op
let delay = @ctrl_cosim[delay]
let rise = @ctrl_output_bridge[t_rise]
let fall = @ctrl_output_bridge[t_fall]
echo pick_delay = $&delay
echo pick_rise = $&rise
echo pick_fall = $&fall
quit
.endc
.end
"""
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)", log, flags=re.M)
    try:
        return float(match.group(1)) if match else None
    except ValueError:
        return None


def verdict(name, passed):
    print(f"test {name}: {'pass' if passed else 'fail'}")


def main():
    work = Path(tempfile.mkdtemp())
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    controller = ROOT / "benches" / "controller.inc"
    corner_process = processes()

    # Every row, the delay less the bridge's half ramp and the RC, the ramps
    # from its own edges. Rows of one process and supply differ by temperature only.
    rows = table_rows()
    misses = []
    for corner, vdd, temp, stage, rise, fall, load in rows:
        status, log = run(work, corner_process[corner], vdd, temp, controller)
        delay, bridge_rise, bridge_fall = (figure(log, name) for name in ("pick_delay", "pick_rise", "pick_fall"))
        expected = stage - rise * RAMP / 2 - resistance(vdd) * load
        if (status != 0 or None in (delay, bridge_rise, bridge_fall) or abs(delay - expected) > 0.5e-12
                or abs(bridge_rise - rise * RAMP) > 0.5e-12 or abs(bridge_fall - fall * RAMP) > 0.5e-12):
            misses.append((corner, vdd, temp, delay, expected))
    for miss in misses:
        print("row not picked:", miss)
    verdict("controller_stage_rows", len(rows) >= 5 and not misses)

    # The table holds exactly the script's points, fast and cold among them
    wanted = controller_stage.points()
    missing, extra = coverage(rows, wanted)
    for point in missing:
        print("point without a row:", point)
    for point in extra:
        print("row without a point:", point)
    verdict("controller_stage_points", not missing and not extra and ("ff", 1.32, -20.0) in wanted)

    # A table that lost a row, or carries one too many, must not pass
    fast_cold = re.compile(r"^\* ff \| 1\.32 \| -20 \|.*$", flags=re.M)
    short_rows = table_rows(fast_cold.sub("", TABLE.read_text()))
    short_missing, short_extra = coverage(short_rows, wanted)
    long_missing, long_extra = coverage(rows, [point for point in wanted if point != ("ff", 1.32, -20.0)])
    verdict("controller_stage_points_short_table", short_missing == [("ff", 1.32, -20.0)] and not short_extra)
    verdict("controller_stage_points_extra_row", long_extra == [("ff", 1.32, -20.0)] and not long_missing)

    # Points that the table lacks: another supply, another temperature
    stopped = 0
    for process, vdd, temp in (("tt", 1.1, 27), ("ss", 1.08, 50)):
        status, log = run(work, process, vdd, temp, controller)
        stopped += status != 0 and MISSING_ROW in log
    verdict("controller_stage_missing_point", stopped == 2)

    # A table without its slots must stop the run, not leave a default delay
    garbled = work / "garbled"
    garbled.mkdir()
    shutil.copy(controller, garbled / "controller.inc")
    text = TABLE.read_text()
    (garbled / "controller_stage.inc").write_text(re.sub(r"^\.param ctrl_slot2_.*$", "", text, flags=re.M))
    status, log = run(work, "tt", 1.2, 27, garbled / "controller.inc")
    verdict("controller_stage_garbled_table", status != 0 and figure(log, "pick_delay") is None)
    shutil.rmtree(work)


if __name__ == "__main__":
    main()
