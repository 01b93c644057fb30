#!/usr/bin/env python3
"""Known answers and broken inputs for the timed_model bench's measurements."""
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import timed_model as tm  # noqa: E402

tm.ROOT = ROOT
tm.DECKS = ROOT / "benches" / "timed_model"
WORK = Path(tempfile.mkdtemp())


def report(name, passed):
    print(f"test {name}: {'pass' if passed else 'fail'}")


def fails(action):
    try:
        action()
    except tm.RunError:
        return True
    return False


def near(a, b, tolerance=1e-6):
    return abs(a - b) <= tolerance * max(1.0, abs(b))


# Waveforms on a 1 ps grid from piecewise-linear (time, value) corners
def ramp(corners):
    def value(t):
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return corners[-1][1] if t > corners[-1][0] else corners[0][1]
    return value


def write_waves(path, waves, end, step=1e-12):
    names = list(waves)
    lines = [" ".join(["time"] + names)]
    count = int(round(end / step))
    for k in range(count + 1):
        t = k * step
        lines.append(" ".join([f"{t:.6e}"] + [f"{waves[n](t):.6e}" for n in names]))
    Path(path).write_text("\n".join(lines) + "\n")


# Crossings: a triangle rising from 1 to 2 ns and falling to 3 ns
times = [k * 1e-10 for k in range(41)]
triangle = [ramp([(0, 0), (1e-9, 0), (2e-9, 1.2), (3e-9, 0), (4e-9, 0)])(t) for t in times]
report("crossing_rising", near(tm.crossing(times, triangle, 0.6, True), 1.5e-9))
report("crossing_falling", near(tm.crossing(times, triangle, 0.6, False), 2.5e-9))
report("crossing_after", fails(lambda: tm.crossing(times, triangle, 0.6, True, 1.6e-9))
       and near(tm.crossing(times, triangle, 0.3, False, 1.6e-9), 2.75e-9))

# Integral of a constant and of the triangle
flat = [2.0] * len(times)
report("integral_known", near(tm.integral(times, flat, 0.5e-9, 1.25e-9), 1.5e-9)
       and near(tm.integral(times, triangle, 0, 4e-9), 1.2e-9))
report("integral_outside", fails(lambda: tm.integral(times, flat, -1e-9, 1e-9))
       and fails(lambda: tm.integral(times, flat, 2e-9, 1e-9)))

# PWL reduction keeps the corners of the triangle and drops the rest
points = tm.pwl_points(times, triangle, 1e-3)
report("pwl_corners", [round(t * 1e10) for t, _ in points] == [0, 10, 20, 30, 40])
noisy = [v + (0.002 if k % 2 else 0) for k, v in enumerate(triangle)]
report("pwl_tolerance", all(abs(tm.value_at([p[0] for p in tm.pwl_points(times, noisy, 5e-3)],
                                             [p[1] for p in tm.pwl_points(times, noisy, 5e-3)], t) - v) <= 5e-3
                            for t, v in zip(times, noisy)))

# wrdata files: a good one, then a missing column, a garbled number, a short line, no file
good = WORK / "good.txt"
good.write_text("time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n2e-9 1 1\n")
waves = tm.read_waveforms(good, ["v(a)"])
report("waveforms_read", waves["time"] == [0, 1e-9, 2e-9] and waves["v(a)"] == [0, 0.5, 1])
report("waveforms_missing_column", fails(lambda: tm.read_waveforms(good, ["v(c)"])))
garbled = WORK / "garbled.txt"
garbled.write_text("time v(a)\n0 0\n1e-9 0.5x\n2e-9 1\n")
short = WORK / "short.txt"
short.write_text("time v(a)\n0 0\n1e-9\n2e-9 1\n")
backwards = WORK / "backwards.txt"
backwards.write_text("time v(a)\n0 0\n2e-9 0.5\n1e-9 1\n")
report("waveforms_garbled", fails(lambda: tm.read_waveforms(garbled, ["v(a)"]))
       and fails(lambda: tm.read_waveforms(short, ["v(a)"]))
       and fails(lambda: tm.read_waveforms(backwards, ["v(a)"]))
       and fails(lambda: tm.read_waveforms(WORK / "none.txt", ["v(a)"])))

# A flat array of one data column (two cells) and a replica column of two
# cells, one of them on rwl
ARRAY = """* extracted
.subckt sram_array wl0 wl1 rwl bl0 blb0 rbl vdd vss
X0 xr0c0_q wl0 bl0 vss sg13_lv_nmos w=0.2u l=0.13u
X1 xr0c0_qb wl0 blb0 vss sg13_lv_nmos w=0.2u l=0.13u
X2 xr0c0_q xr0c0_qb vss vss sg13_lv_nmos w=0.5u l=0.13u
X3 xr0c0_qb xr0c0_q vss vss sg13_lv_nmos w=0.5u l=0.13u
X4 xr1c0_q wl1 bl0 vss sg13_lv_nmos w=0.2u l=0.13u
X5 xr1c0_qb wl1 blb0 vss sg13_lv_nmos w=0.2u l=0.13u
X6 xr1c0_q xr1c0_qb vss vss sg13_lv_nmos w=0.5u l=0.13u
X7 xr1c0_qb xr1c0_q
+ vdd vdd sg13_lv_pmos w=0.15u l=0.3u
X8 rep0 rwl rbl vss sg13_lv_nmos w=0.2u l=0.13u
X9 rep0 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
X10 rep1 vss rbl vss sg13_lv_nmos w=0.2u l=0.13u
X11 rep1 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
X12 vdd rwl vdd vss sg13_lv_nmos w=0.2u l=0.13u
Cw0 bl0 vss 3f
Cw1 bl0 rbl 1e-17
Cw2 rbl vss 5.3e-15
Cw3 rbl wl0 2e-18
Cw4 bl0 wl1 0.1f
Cw5 wl0 wl1 1f
Cw6 xr0c0_q bl0 0.05f
.ends sram_array
"""
ports, elements = tm.read_subckt(ARRAY, "sram_array")
report("subckt_read", ports[:3] == ["wl0", "wl1", "rwl"] and len(elements) == 20
       and elements[7][2] == ["xr1c0_qb", "xr1c0_q", "vdd", "vdd"])

replica, replica_nets = tm.cut(elements, "array_replica", ["rbl", "rwl"], ["rbl", "rwl"])
replica_lines = replica.splitlines()
report("cut_replica", replica_lines[0] == ".subckt array_replica rbl rwl vdd vss"
       and [line.split()[0] for line in replica_lines[1:-1]] == ["X8", "X9", "X10", "X11", "X12", "Cw1", "Cw2", "Cw3"]
       and "Cw1 vss rbl 1e-17" in replica_lines and "Cw3 rbl vss 2e-18" in replica_lines
       and replica_nets == {"rep0", "rep1"})

column, column_nets = tm.cut(elements, "array_columns", ["bl0", "blb0", "wl0", "wl1"], ["bl0", "blb0"])
column_names = [line.split()[0] for line in column.splitlines()[1:-1]]
report("cut_column", column_names == ["X0", "X1", "X2", "X3", "X4", "X5", "X6", "X7", "Cw0", "Cw1", "Cw4", "Cw6"]
       and "Cw1 bl0 vss 1e-17" in column and "Cw5" not in column
       and column_nets == {"xr0c0_q", "xr0c0_qb", "xr1c0_q", "xr1c0_qb"})

row, row_nets = tm.cut(elements, "array_row", ["wl0", "bl0", "blb0"], ["wl0"])
report("cut_row", [line.split()[0] for line in row.splitlines()[1:-1]] == ["X0", "X1", "X2", "X3", "Cw3", "Cw5", "Cw6"]
       and "Cw3 vss wl0 2e-18" in row and "Cw5 wl0 vss 1f" in row)

report("net_capacitance", near(tm.net_capacitance(elements, "bl0"), 3e-15 + 1e-17 + 0.1e-15 + 0.05e-15)
       and near(tm.net_capacitance(elements, "rbl"), 1e-17 + 5.3e-15 + 2e-18))

report("cut_broken", fails(lambda: tm.read_subckt(ARRAY.replace("Cw5 wl0 wl1 1f", "R5 wl0 wl1 1k"), "sram_array"))
       and fails(lambda: tm.read_subckt(ARRAY.replace(".ends sram_array", ""), "sram_array"))
       and fails(lambda: tm.read_subckt(ARRAY, "sram_other"))
       and fails(lambda: tm.read_subckt(ARRAY.replace("X2 xr0c0_q xr0c0_qb vss vss sg13_lv_nmos",
                                                      "X2 xr0c0_q xr0c0_qb vss vss sram_halfcell"), "sram_array"))
       and fails(lambda: tm.cut(tm.read_subckt(ARRAY.replace("X9 rep0 vdd vss vss", "X9 rep0 vdd vss rep1"),
                                               "sram_array")[1], "array_replica", ["rbl", "rwl"], ["rbl", "rwl"]))
       and fails(lambda: tm.cut(elements, "array_row", ["wl7"], ["wl7"])))

report("state_lines", tm.state_lines("xcells", [(0, 0), (1, 0)], column_nets)
       == ".ic v(xcells.xr0c0_q)={vdd} v(xcells.xr0c0_qb)=0\n.ic v(xcells.xr1c0_q)=0 v(xcells.xr1c0_qb)={vdd}\n"
       and fails(lambda: tm.state_lines("xcells", [(2, 0)], column_nets)))

report("spice_number", near(tm.spice_number("5.298e-17"), 5.298e-17) and near(tm.spice_number("2f"), 2e-15)
       and near(tm.spice_number("0.15675p"), 1.5675e-13) and fails(lambda: tm.spice_number("abc")))

# Timing run: read edge at 12 ns, launch 0.3 ns later, wordline 0.5 ns after
# launch, sae 0.35 ns after the wordline, cycle_done 0.7 ns after launch and
# low 0.6 ns later; the write's cycle_done 1.1 ns after its launch at 22.4 ns.
# vdd sources 1 mA for 1 ns in the read and 2 mA for 1 ns in the write.
VDD = 1.2
ns = 1e-9


def pulse(rise, fall, width=0.1 * ns):
    return ramp([(0, 0), (rise - width / 2, 0), (rise + width / 2, VDD), (fall - width / 2, VDD),
                 (fall + width / 2, 0), (40 * ns, 0)])


timing_waves = {
    "v(clk)": ramp([(0, 0), (1.95 * ns, 0), (2.05 * ns, VDD), (6.95 * ns, VDD), (7.05 * ns, 0),
                    (11.95 * ns, 0), (12.05 * ns, VDD), (16.95 * ns, VDD), (17.05 * ns, 0),
                    (21.95 * ns, 0), (22.05 * ns, VDD), (26.95 * ns, VDD), (27.05 * ns, 0), (40 * ns, 0)]),
    "v(launch)": lambda t: pulse(12.3 * ns, 13.3 * ns)(t) + pulse(22.4 * ns, 23.8 * ns)(t),
    "v(we_l)": pulse(18 * ns, 28 * ns),
    "v(wl0)": lambda t: pulse(12.8 * ns, 13.2 * ns)(t) + pulse(22.9 * ns, 23.6 * ns)(t),
    "v(sae)": pulse(13.15 * ns, 13.9 * ns),
    "v(cycle_done)": lambda t: pulse(13.0 * ns, 13.6 * ns)(t) + pulse(23.5 * ns, 24.1 * ns)(t),
    "v(dout0)": pulse(13.5 * ns, 39 * ns),
    "v(dout1)": lambda t: 0.0,
    "i(vvdd)": lambda t: -1e-3 if 12.5 * ns <= t < 13.5 * ns else (-2e-3 if 22.5 * ns <= t < 23.5 * ns else 0.0),
}
write_waves(WORK / "timing.txt", timing_waves, 32 * ns)
timing = tm.timing_figures(WORK / "timing.txt", VDD)
expected = {"clk_to_launch": 0.3, "launch_to_wordline": 0.5, "wordline_to_sae": 0.35, "launch_to_read_done": 0.7,
            "launch_to_write_done": 1.1, "clear_to_done_low": 0.6}
report("timing_stages", all(near(timing[name] * 1e9, value, 1e-3) for name, value in expected.items()))
report("timing_energy", near(timing["read_energy"], 1.2e-12, 1e-2) and near(timing["write_energy"], 2.4e-12, 1e-2))

# sae firing in the write, and a read of the wrong data, must void the run
broken = dict(timing_waves, **{"v(sae)": lambda t: pulse(13.15 * ns, 13.9 * ns)(t) + pulse(23.6 * ns, 24 * ns)(t)})
write_waves(WORK / "timing_sae.txt", broken, 32 * ns)
wrong = dict(timing_waves, **{"v(dout0)": lambda t: 0.0})
write_waves(WORK / "timing_wrong.txt", wrong, 32 * ns)
report("timing_broken", fails(lambda: tm.timing_figures(WORK / "timing_sae.txt", VDD))
       and fails(lambda: tm.timing_figures(WORK / "timing_wrong.txt", VDD)))

# Column run: sae at 13.15 ns, dout0 rises at 13.45 ns and dout1 falls at
# 13.5 ns, so the later falling bit sets sae to dout; both cells turn over in
# the write. 0.5 mA for 1 ns in the read over two columns.
cell0 = ramp([(0, VDD), (23 * ns, VDD), (23.1 * ns, 0), (40 * ns, 0)])
cell1 = ramp([(0, 0), (23 * ns, 0), (23.1 * ns, VDD), (40 * ns, VDD)])
column_waves = {
    "v(sae)": pulse(13.15 * ns, 13.9 * ns),
    "v(dout0)": pulse(13.45 * ns, 39 * ns),
    "v(dout1)": lambda t: VDD - pulse(13.5 * ns, 39 * ns)(t),
    "v(xcolumn_cells.xr0c0_q)": cell0,
    "v(xcolumn_cells.xr0c0_qb)": lambda t: VDD - cell0(t),
    "v(xcolumn_cells.xr0c1_q)": cell1,
    "v(xcolumn_cells.xr0c1_qb)": lambda t: VDD - cell1(t),
    "i(vvdd)": lambda t: -0.5e-3 if 13 * ns <= t < 14 * ns else 0.0,
}
write_waves(WORK / "columns.txt", column_waves, 32 * ns)
column = tm.column_figures(WORK / "columns.txt", VDD)
report("column_known", near(column["sae_to_dout"] * 1e9, 0.35, 1e-3) and near(column["read_energy"], 0.3e-12, 1e-2)
       and near(column["write_energy"], 0.0))
unwritten = dict(column_waves, **{"v(xcolumn_cells.xr0c1_q)": lambda t: 0.0, "v(xcolumn_cells.xr0c1_qb)": lambda t: VDD})
write_waves(WORK / "columns_unwritten.txt", unwritten, 32 * ns)
report("column_broken", fails(lambda: tm.column_figures(WORK / "columns_unwritten.txt", VDD)))

# The model reads its parameter file: four stages of 0.1 to 0.4 ns add up
# to 1 ns, and a read costs the file's 3 pJ
values = {"CONTROLLER_NS": 0.1, "LAUNCH_TO_WORDLINE_NS": 0.2, "WORDLINE_TO_SAE_NS": 0.3, "SAE_TO_DOUT_NS": 0.4,
          "LAUNCH_TO_READ_DONE_NS": 0.45, "LAUNCH_TO_WRITE_DONE_NS": 0.9, "CLEAR_TO_DONE_LOW_NS": 0.5,
          "READ_ENERGY_PJ": 3.0, "WRITE_ENERGY_PJ": 4.0}
corner = WORK / "corner.svh"
corner.write_text(tm.corner_file(values, "tt"))
model = tm.run_model(WORK, corner)
report("model_reads_corner_file", near(model["model_access_ns"], 1.0, 1e-3)
       and near(model["model_read_energy_pj"], 3.0) and near(model["model_write_energy_pj"], 4.0))
report("corner_file_broken", fails(lambda: tm.corner_file(dict(values, SAE_TO_DOUT_NS=math.nan), "tt"))
       and fails(lambda: tm.corner_file({k: v for k, v in values.items() if k != "READ_ENERGY_PJ"}, "tt")))

# dout read as a word, bit 0 first, and a bit in between levels
levels = [[VDD if (0x5555 >> bit) & 1 else 0.0] * 2 for bit in range(16)]
report("read_word", tm.read_word([0, 1e-9], levels, 0.5e-9, VDD) == 0x5555
       and tm.read_word([0, 1e-9], levels[::-1], 0.5e-9, VDD) == 0xAAAA
       and tm.read_word([0, 1e-9], levels[:3] + [[0.6, 0.6]] + levels[4:], 0.5e-9, VDD) is None)


# Log lines that void a run, and one that does not
ic_missing = "Warning : IC on non-existent node - xcells.xr0c0_q, ignored\n   Please check line .ic v(xcells.xr0c0_q)=0\n"
singular = "Warning: singular matrix:  check node rbl\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
report("log_problems_ic_missing", len(tm.log_problems(ic_missing)) >= 1)
report("log_problems_error", len(tm.log_problems("Error: unknown subckt: xrow\n")) == 1)
report("log_problems_timestep", len(tm.log_problems("doAnalyses: TRAN:  Timestep too small\n")) == 1)
report("log_problems_singular_recovered", tm.log_problems(singular) == [])
