#!/usr/bin/env python3
"""Runs layout/rules.py on small drawn layouts whose answers are known."""
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
RULES = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# A substrate tie and a Metal1 square away from everything, so that a case
# about one rule has the layers the other rule needs
TIE_AWAY = [(ACTIV, (-80, -80, -79, -79)), (PSD, (-80.2, -80.2, -78.8, -78.8))]
METAL1_AWAY = [(METAL1, (-80, -80, -79, -79))]

PASS, FAIL, ERROR = 0, 1, 2


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# Inside an N-well, N+ Activ is a well tie and Activ in pSD is P+
well_tie = n_plus
p_plus = tie


def nwell(x1, y1, x2, y2):
    return [(NWELL, (x1, y1, x2, y2))]


def write_gds(path, shapes, child_shapes=(), child_offset=(0, 0), top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_offset))))
    layout.write(str(path))
    return path


def run_rules(*arguments):
    result = subprocess.run([sys.executable, str(RULES), *map(str, arguments)],
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    lines = result.stdout.splitlines()
    return result.returncode, figures, lines, result.stdout + result.stderr


def report(name, ok, output=""):
    if not ok:
        print(f"--- {name}\n{output.rstrip()}")
    print(f"test {name}: {'pass' if ok else 'fail'}")


def check(name, arguments, status, figures=None, absent=(), text=None, tolerance=0.0005):
    code, found, lines, output = run_rules(*arguments)
    ok = code == status and lines[-1:] == ["rules: pass" if status == PASS else "rules: fail"]
    for figure, value in (figures or {}).items():
        ok = ok and figure in found and abs(found[figure] - value) <= tolerance
    for figure in absent:
        ok = ok and figure not in found
    if text:
        ok = ok and text in output
    report(name, ok, output)


def case(folder, name, shapes, status, figures=None, absent=(), text=None, tolerance=0.0005,
         **layout_options):
    path = write_gds(folder / f"{name}.gds", shapes, **layout_options)
    check(name, [path], status, figures, absent, text, tolerance)


def lu_b_cases(folder):
    def lu_b(name, shapes, status, figures, **options):
        case(folder, name, shapes + METAL1_AWAY, status, figures, tolerance=0.003, **options)

    # far end along an axis
    lu_b("lu_b_axis_19", tie(-1, 0, 0, 1) + n_plus(0.5, 0, 19, 1), PASS,
         {"lu_b_max_um": 19.0, "lu_b_violations": 0})
    lu_b("lu_b_axis_21", tie(-1, 0, 0, 1) + n_plus(0.5, 0, 21, 1), FAIL,
         {"lu_b_max_um": 21.0, "lu_b_violations": 1})

    # far corner on a diagonal (3-4-5), where a square or Manhattan reach is wrong
    lu_b("lu_b_corner_19", tie(-1, -1, 0, 0) + n_plus(10, 14, 11.4, 15.2), PASS,
         {"lu_b_max_um": 19.0, "lu_b_violations": 0})
    lu_b("lu_b_corner_21", tie(-1, -1, 0, 0) + n_plus(12, 16, 12.6, 16.8), FAIL,
         {"lu_b_max_um": 21.0, "lu_b_violations": 1})

    # midway between two ties, on an edge but away from any vertex
    lu_b("lu_b_between_19", tie(-1, 0, 0, 1) + tie(38, 0, 39, 1) + n_plus(1, 0, 37, 1), PASS,
         {"lu_b_max_um": 19.0, "lu_b_violations": 0})
    lu_b("lu_b_between_21", tie(-1, 0, 0, 1) + tie(42, 0, 43, 1) + n_plus(1, 0, 41, 1), FAIL,
         {"lu_b_max_um": 21.0, "lu_b_violations": 1})

    # centre of a square with a tie on each side, inside the area
    def ringed(reach):
        side = 2 * reach
        return (tie(reach - 1, -1, reach + 1, 0) + tie(reach - 1, side, reach + 1, side + 1)
                + tie(-1, reach - 1, 0, reach + 1) + tie(side, reach - 1, side + 1, reach + 1)
                + n_plus(0.5, 0.5, side - 0.5, side - 0.5))
    lu_b("lu_b_inside_19", ringed(19), PASS, {"lu_b_max_um": 19.0, "lu_b_violations": 0})
    lu_b("lu_b_inside_21", ringed(21), FAIL, {"lu_b_max_um": 21.0, "lu_b_violations": 1})

    # inside a guard ring, farthest at the centre
    def guard_ring(inner):
        outer = inner + 1
        strips = [(-1, -1, outer, 0), (-1, inner, outer, outer), (-1, 0, 0, inner), (inner, 0, outer, inner)]
        return [shape for strip in strips for shape in tie(*strip)]
    lu_b("lu_b_guard_ring_19", guard_ring(38) + n_plus(18, 18, 20, 20), PASS,
         {"lu_b_max_um": 19.0, "lu_b_violations": 0})
    lu_b("lu_b_guard_ring_21", guard_ring(42) + n_plus(20, 20, 22, 22), FAIL,
         {"lu_b_max_um": 21.0, "lu_b_violations": 1})

    # the worst of two areas, in both orders, and a count of two
    near = tie(-1, 0, 0, 1) + n_plus(0.5, 0, 12, 1)
    far = tie(99, 0, 100, 1) + n_plus(100.5, 0, 119, 1)
    lu_b("lu_b_worst_far_right", near + far, PASS, {"lu_b_max_um": 19.0})
    near = tie(99, 0, 100, 1) + n_plus(100.5, 0, 112, 1)
    far = tie(-1, 0, 0, 1) + n_plus(0.5, 0, 19, 1)
    lu_b("lu_b_worst_far_left", near + far, PASS, {"lu_b_max_um": 19.0})
    lu_b("lu_b_two_violations",
         tie(-1, 0, 0, 1) + n_plus(0.5, 0, 25, 1) + tie(99, 0, 100, 1) + n_plus(100.5, 0, 121, 1)
         + tie(199, 0, 200, 1) + n_plus(200.5, 0, 212, 1),
         FAIL, {"lu_b_max_um": 25.0, "lu_b_violations": 2})

    # N+ inside an N-well needs no substrate tie
    lu_b("lu_b_nwell_exempt",
         tie(-1, 0, 0, 1) + n_plus(0.5, 0, 19, 1) + n_plus(30, 0, 40, 1) + [(NWELL, (29, -1, 41, 2))],
         PASS, {"lu_b_max_um": 19.0, "lu_b_violations": 0})

    # P+ inside an N-well is no substrate tie
    lu_b("lu_b_nwell_p_plus_no_tie",
         tie(-21, 0, -20, 1) + tie(-1, 0, 0, 1) + [(NWELL, (-2, -1, 0.2, 2))] + n_plus(0.5, 0, 5, 1),
         FAIL, {"lu_b_max_um": 25.0, "lu_b_violations": 1})

    # shapes in an instance count, at their placed position
    lu_b("lu_b_flattened", n_plus(0.5, 0, 19, 1), PASS, {"lu_b_max_um": 19.0},
         child_shapes=tie(-11, 0, -10, 1), child_offset=(10, 0))

    # no tie at all, and no N+ at all
    case(folder, "lu_b_no_tie", n_plus(0, 0, 1, 1) + METAL1_AWAY, FAIL,
         {"lu_b_violations": 1}, ("lu_b_max_um",), "no substrate tie")
    case(folder, "lu_b_no_n_plus", tie(0, 0, 1, 1) + METAL1_AWAY, PASS,
         {"lu_b_violations": 0}, ("lu_b_max_um",), "nothing to check")


def lu_a_cases(folder):
    def lu_a(name, shapes, status, figures, absent=(), text=None, **options):
        case(folder, name, shapes + TIE_AWAY + METAL1_AWAY, status, figures, absent, text,
             tolerance=0.003, **options)

    # far end along an axis, and far corner on a diagonal (3-4-5)
    lu_a("lu_a_axis_19", nwell(-2, -1, 21, 2) + well_tie(-1, 0, 0, 1) + p_plus(0.5, 0, 19, 1), PASS,
         {"lu_a_max_um": 19.0, "lu_a_violations": 0})
    lu_a("lu_a_axis_21", nwell(-2, -1, 23, 2) + well_tie(-1, 0, 0, 1) + p_plus(0.5, 0, 21, 1), FAIL,
         {"lu_a_max_um": 21.0, "lu_a_violations": 1})
    lu_a("lu_a_corner_19", nwell(-2, -2, 13, 17) + well_tie(-1, -1, 0, 0) + p_plus(10, 14, 11.4, 15.2),
         PASS, {"lu_a_max_um": 19.0, "lu_a_violations": 0})
    lu_a("lu_a_corner_21", nwell(-2, -2, 14, 18) + well_tie(-1, -1, 0, 0) + p_plus(12, 16, 12.6, 16.8),
         FAIL, {"lu_a_max_um": 21.0, "lu_a_violations": 1})

    # the worst of two wells, in both orders
    near = nwell(-2, -1, 14, 2) + well_tie(-1, 0, 0, 1) + p_plus(0.5, 0, 12, 1)
    far = nwell(98, -1, 121, 2) + well_tie(99, 0, 100, 1) + p_plus(100.5, 0, 119, 1)
    lu_a("lu_a_worst_far_right", near + far, PASS, {"lu_a_max_um": 19.0})
    near = nwell(98, -1, 114, 2) + well_tie(99, 0, 100, 1) + p_plus(100.5, 0, 112, 1)
    far = nwell(-2, -1, 21, 2) + well_tie(-1, 0, 0, 1) + p_plus(0.5, 0, 19, 1)
    lu_a("lu_a_worst_far_left", near + far, PASS, {"lu_a_max_um": 19.0})

    # a tie holds only its own well: P+ 3 um from the next well's tie fails
    lu_a("lu_a_tie_in_other_well",
         nwell(-2, -1, 5, 2) + p_plus(0, 0, 4, 1) + nwell(6, -1, 12, 2) + well_tie(7, 0, 8, 1)
         + p_plus(8.5, 0, 11, 1), FAIL, {"lu_a_violations": 1}, ("lu_a_max_um",), "no N-well tie")

    # N+ outside the well is no well tie, and P+ outside it (a substrate
    # tie) needs none
    lu_a("lu_a_outer_n_plus_no_tie",
         nwell(-2, -1, 21, 2) + well_tie(-1, 0, 0, 1) + p_plus(0.5, 0, 19, 1) + n_plus(22, 0, 23, 1)
         + tie(23.5, 0, 24.5, 1),
         PASS, {"lu_a_max_um": 19.0, "lu_a_violations": 0})
    lu_a("lu_a_substrate_tie_exempt",
         nwell(-2, -1, 21, 2) + well_tie(-1, 0, 0, 1) + p_plus(0.5, 0, 19, 1) + p_plus(60, 0, 61, 1),
         PASS, {"lu_a_max_um": 19.0, "lu_a_violations": 0})

    # shapes in an instance count, at their placed position
    lu_a("lu_a_flattened", nwell(-2, -1, 21, 2) + p_plus(0.5, 0, 19, 1), PASS, {"lu_a_max_um": 19.0},
         child_shapes=well_tie(-11, 0, -10, 1), child_offset=(10, 0))

    # no N-well tie layer at all, and no N-well at all
    lu_a("lu_a_no_well_tie", nwell(-2, -1, 21, 2) + p_plus(0.5, 0, 19, 1), FAIL,
         {"lu_a_violations": 1}, ("lu_a_max_um",), "no N-well tie")
    lu_a("lu_a_no_nwell", p_plus(0.5, 0, 19, 1), PASS, {"lu_a_violations": 0}, ("lu_a_max_um",),
         "nothing to check")


def pair(layer, wide_width, space, neighbour_width, run, length=None):
    """A wide line and a neighbour above it, facing over run um."""
    length = length or run
    top = wide_width + space
    return [(layer, (0, 0, length, wide_width)), (layer, (0, top, run, top + neighbour_width))]


def metal_cases(folder):
    def metal(name, shapes, status, figures=None, absent=(), text=None):
        extra = METAL1_AWAY if not any(layer == METAL1 for layer, _ in shapes) else []
        case(folder, name, shapes + TIE_AWAY + extra, status, figures, absent, text)

    # at the limit and just under it
    metal("metal1_wide_at_limit", pair(METAL1, 0.5, 0.22, 0.2, 10), PASS,
          {"metal1_wide_space_min_um": 0.22, "metal1_wide_violations": 0})
    metal("metal1_wide_under_limit", pair(METAL1, 0.5, 0.215, 0.2, 10), FAIL,
          {"metal1_wide_space_min_um": 0.215, "metal1_wide_violations": 1})
    metal("metal2_wide_at_limit", pair(METAL2, 0.5, 0.24, 0.2, 10), PASS,
          {"metal2_wide_space_min_um": 0.24, "metal2_wide_violations": 0})
    metal("metal2_wide_under_limit", pair(METAL2, 0.5, 0.235, 0.2, 10), FAIL,
          {"metal2_wide_space_min_um": 0.235, "metal2_wide_violations": 1})
    metal("metal5_wide_at_limit", pair(METAL5, 0.4, 0.24, 0.2, 10), PASS,
          {"metal5_wide_space_min_um": 0.24, "metal5_wide_violations": 0})
    metal("metal5_wide_under_limit", pair(METAL5, 0.4, 0.235, 0.2, 10), FAIL,
          {"metal5_wide_space_min_um": 0.235, "metal5_wide_violations": 1})

    # beyond 10 um of width and run
    metal("metal3_wide10_at_limit", pair(METAL3, 10.5, 0.6, 0.5, 12), PASS,
          {"metal3_wide10_space_min_um": 0.6, "metal3_wide10_violations": 0,
           "metal3_wide_violations": 0})
    metal("metal3_wide10_under_limit", pair(METAL3, 10.5, 0.595, 0.5, 12), FAIL,
          {"metal3_wide10_space_min_um": 0.595, "metal3_wide10_violations": 1,
           "metal3_wide_violations": 0})
    metal("metal1_wide10_under_limit", pair(METAL1, 10.2, 0.5, 0.3, 10.2), FAIL,
          {"metal1_wide10_space_min_um": 0.5, "metal1_wide10_violations": 1})
    metal("metal1_wide10_run_10", pair(METAL1, 10.2, 0.4, 0.3, 10, length=20), PASS,
          {"metal1_wide10_violations": 0, "metal1_wide_space_min_um": 0.4},
          ("metal1_wide10_space_min_um",))
    metal("metal1_wide10_width_10", pair(METAL1, 10, 0.5, 0.3, 20), PASS,
          {"metal1_wide10_violations": 0}, ("metal1_wide10_space_min_um",))

    # TopMetal2
    metal("topmetal2_wide_at_limit", pair(TOPMETAL2, 6, 5, 2, 60), PASS,
          {"topmetal2_wide_space_min_um": 5.0, "topmetal2_wide_violations": 0})
    metal("topmetal2_wide_under_limit", pair(TOPMETAL2, 6, 4.995, 2, 60), FAIL,
          {"topmetal2_wide_space_min_um": 4.995, "topmetal2_wide_violations": 1})
    metal("topmetal2_run_50", pair(TOPMETAL2, 6, 3, 2, 50, length=80), PASS,
          {"topmetal2_wide_violations": 0}, ("topmetal2_wide_space_min_um",))

    # a short run and a narrow pair do not count
    metal("metal1_run_1", pair(METAL1, 0.5, 0.2, 0.2, 1.0, length=10), PASS,
          {"metal1_wide_violations": 0}, ("metal1_wide_space_min_um",))
    metal("metal1_run_above_1", pair(METAL1, 0.5, 0.2, 0.2, 1.005, length=10), FAIL,
          {"metal1_wide_space_min_um": 0.2, "metal1_wide_violations": 1})
    metal("metal1_run_1_past_end", pair(METAL1, 0.5, 0.2, 0.2, 10, length=1.0), PASS,
          {"metal1_wide_violations": 0}, ("metal1_wide_space_min_um",))
    metal("metal1_narrow_pair", pair(METAL1, 0.3, 0.18, 0.3, 10), PASS,
          {"metal1_wide_violations": 0}, ("metal1_wide_space_min_um",), "no line wider than 0.3 um")
    metal("metal1_just_wide_pair", pair(METAL1, 0.305, 0.2, 0.3, 10), FAIL,
          {"metal1_wide_space_min_um": 0.2, "metal1_wide_violations": 1})
    metal("metal2_narrow_pair", pair(METAL2, 0.39, 0.21, 0.39, 10), PASS,
          {"metal2_wide_violations": 0}, ("metal2_wide_space_min_um",))

    # the closest neighbour wins on either side, and each gap counts once
    below_closer = [(METAL1, (0, 0, 10, 0.2)), (METAL1, (0, 0.43, 10, 0.93)),
                    (METAL1, (0, 1.18, 10, 1.38))]
    metal("metal1_closest_below", below_closer, PASS, {"metal1_wide_space_min_um": 0.23})
    above_closer = [(METAL1, (0, 0, 10, 0.2)), (METAL1, (0, 0.45, 10, 0.95)),
                    (METAL1, (0, 1.18, 10, 1.38))]
    metal("metal1_closest_above", above_closer, PASS, {"metal1_wide_space_min_um": 0.23})
    both_close = [(METAL1, (0, 0, 10, 0.2)), (METAL1, (0, 0.4, 10, 0.9)),
                  (METAL1, (0, 1.11, 10, 1.31))]
    metal("metal1_two_violations", both_close, FAIL,
          {"metal1_wide_space_min_um": 0.2, "metal1_wide_violations": 2})
    metal("metal2_wide_beside_wide", pair(METAL2, 0.5, 0.235, 0.5, 10), FAIL,
          {"metal2_wide_space_min_um": 0.235, "metal2_wide_violations": 1})

    # a notch within one wide shape is a space too
    notch = [(METAL1, (0, 0, 10, 0.5)), (METAL1, (0, 0.5, 0.5, 3)), (METAL1, (0.7, 0.5, 1.2, 3))]
    metal("metal1_notch", notch, FAIL,
          {"metal1_wide_space_min_um": 0.2, "metal1_wide_violations": 1})


def input_cases(folder):
    good = write_gds(folder / "good.gds", tie(-1, 0, 0, 1) + n_plus(0.5, 0, 19, 1) + METAL1_AWAY)

    check("rules_missing_file", [folder / "nosuch.gds"], ERROR, text="no such file")

    garbled = folder / "garbled.gds"
    garbled.write_text("this is not a layout\n0 0 10 10\n")
    check("rules_garbled_file", [garbled], ERROR, text="not a GDSII file")

    truncated = folder / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:60])
    check("rules_truncated_gds", [truncated], ERROR, text="cannot read")

    check("rules_missing_top_cell", [good, "nosuch"], ERROR, text="no cell nosuch")
    check("rules_named_top_cell", [good, "top"], PASS, {"lu_b_max_um": 19.0}, tolerance=0.003)

    layout = db.Layout()
    layout.create_cell("top")
    empty = folder / "empty.gds"
    layout.write(str(empty))
    check("rules_empty_top_cell", [empty, "top"], ERROR, text="is empty")

    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    two_tops = folder / "two_tops.gds"
    layout.write(str(two_tops))
    check("rules_two_top_cells", [two_tops], ERROR, text="2 top cells")

    case(folder, "rules_no_needed_layers", [((63, 0), (0, 0, 10, 10))], ERROR, text="cannot run")
    case(folder, "rules_no_activ", METAL1_AWAY, ERROR, text="no Activ")
    case(folder, "rules_no_metal1", TIE_AWAY + [(METAL2, (0, 0, 1, 1))], ERROR, text="no Metal1")


def main():
    with tempfile.TemporaryDirectory(prefix="rules_test.") as name:
        folder = Path(name)
        lu_a_cases(folder)
        lu_b_cases(folder)
        metal_cases(folder)
        input_cases(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
