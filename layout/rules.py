#!/usr/bin/env python3
"""Measures LU.a, LU.b and the wide-metal spacing rules of the SG13G2 Layout Rules on a GDS top cell."""
import math
import os
import sys

import klayout.db as db

# GDS layer and datatype, SG13G2 Layout Rules, section 2 (Layer Table)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

# LU.a and LU.b, section 7.2.2 (Additional Rules for Substrate and NWell Ties)
TIE_REACH_UM = 20.0
DISK_SIDES = 512

# Figure name, rule, space, line wider than, parallel run above (um).
# Sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR).
METAL_N_RULES = [("wide", "Mn.e", 0.24, 0.39, 1.0), ("wide10", "Mn.f", 0.60, 10.0, 10.0)]
METALS = [
    ("metal1", (8, 0), [("wide", "M1.e", 0.22, 0.3, 1.0), ("wide10", "M1.f", 0.60, 10.0, 10.0)]),
    ("metal2", (10, 0), METAL_N_RULES),
    ("metal3", (30, 0), METAL_N_RULES),
    ("metal4", (50, 0), METAL_N_RULES),
    ("metal5", (67, 0), METAL_N_RULES),
    # The kit exempts inductor (IND) regions from TM2.bR. The macro has no
    # inductor, so all of TopMetal2 is measured.
    ("topmetal2", (134, 0), [("wide", "TM2.bR", 5.0, 5.0, 50.0)]),
]

# Spaces up to this many times the rule's value are reported
SEARCH_FACTOR = 2.0


class InputError(Exception):
    pass


def load_top(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")

    # KLayout also reads DXF, CIF and other text formats, so a garbled file
    # could load as one of them. We insist on the GDSII HEADER record.
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise InputError(f"{path} is not a GDSII file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise InputError(f"{path} has {len(tops)} top cells ({names}), name one")
        top = tops[0]

    if top.bbox().empty():
        raise InputError(f"top cell {top.name} is empty")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    """Polygon inscribed in a circle of the given radius (dbu)."""
    points = []
    for k in range(DISK_SIDES):
        angle = 2 * math.pi * k / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(areas, ties, radius):
    """Parts of areas farther than radius (dbu) from every tie."""
    if radius <= 0:
        return areas - ties
    return areas - ties.minkowski_sum(disk(radius))


def reach(areas, ties):
    """Smallest disk radius (dbu) about the ties that covers every point of
    areas, by bisection to 1 dbu. The disk is inscribed in the circle, so the
    figure never reads low."""
    extent = (areas + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / DISK_SIDES)) + 2
    if beyond(areas, ties, low).is_empty():
        return low
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(areas, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def derived_layers(layout, top):
    """Activ, the wells and the implants as the kit derives them, section 4.2
    (Special Layer Configuration)."""
    layers = {layer: flat_region(layout, top, layer)
              for layer in (ACTIV, NSD, NSD_BLOCK, PSD, NWELL, PWELL, PWELL_BLOCK)}
    if layers[ACTIV].is_empty():
        raise InputError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in {top.name}, LU.a and LU.b cannot run")
    everywhere = db.Region(top.bbox().enlarged(1000, 1000))
    nwell = layers[NWELL].merged()
    pwell = (everywhere - (nwell + layers[PWELL_BLOCK])) + layers[PWELL]
    nsd = (everywhere - (layers[PSD] + layers[NSD_BLOCK])) + layers[NSD]
    return layers[ACTIV], layers[PSD], nsd, nwell, pwell


def check_lu_b(layout, top):
    dbu = layout.dbu
    activ, psd, nsd, _, pwell = derived_layers(layout, top)
    n_plus = (activ & nsd & pwell).merged()
    ties = (activ & psd).merged().inside(pwell)

    if n_plus.is_empty():
        return ["lu_b: no N+ Activ outside an N-well, nothing to check",
                "lu_b_violations = 0"], True
    if ties.is_empty():
        return [f"lu_b: {n_plus.count()} N+ areas outside an N-well and no substrate tie",
                f"lu_b_violations = {n_plus.count()}"], False

    high = reach(n_plus, ties)
    limit = round(TIE_REACH_UM / dbu)
    violations = n_plus.interacting(beyond(n_plus, ties, limit)).count()
    return [f"lu_b_max_um = {high * dbu:.3f}", f"lu_b_violations = {violations}"], violations == 0


def check_lu_a(layout, top):
    """P+ Activ in an N-well against the N-well ties of that same well, since
    a tie in another well does not hold this one."""
    dbu = layout.dbu
    activ, psd, nsd, nwell, _ = derived_layers(layout, top)
    p_plus = (activ & psd & nwell).merged()
    ties = (activ & nsd & nwell).merged()

    if p_plus.is_empty():
        return ["lu_a: no P+ Activ inside an N-well, nothing to check",
                "lu_a_violations = 0"], True

    lines = []
    worst = 0
    untied = 0
    violations = 0
    limit = round(TIE_REACH_UM / dbu)
    for well in nwell.each():
        region = db.Region(well)
        areas = p_plus & region
        if areas.is_empty():
            continue
        well_ties = ties & region
        if well_ties.is_empty():
            box = well.bbox()
            lines.append(f"lu_a: N-well at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                         f"holds {areas.count()} P+ areas and no N-well tie")
            untied += 1
            violations += areas.count()
            continue
        worst = max(worst, reach(areas, well_ties))
        violations += areas.interacting(beyond(areas, well_ties, limit)).count()
    if not untied:
        lines.append(f"lu_a_max_um = {worst * dbu:.3f}")
    lines.append(f"lu_a_violations = {violations}")
    return lines, violations == 0


def check_metal(layout, top, name, layer, rules):
    dbu = layout.dbu
    metal = flat_region(layout, top, layer)
    lines = []
    if metal.is_empty():
        lines.append(f"{name}: no shapes on {layer[0]}/{layer[1]}")
    outline = metal.edges()
    passed = True

    for figure, rule, space, width, run in rules:
        half_width = round(width / 2 / dbu)
        wide = metal.sized(-half_width).sized(half_width)
        if not metal.is_empty() and wide.is_empty():
            lines.append(f"{name}: no line wider than {width:g} um ({rule})")

        # Only the wide part's own outline faces a space. Its edges that cut
        # through metal, where a wide part meets a narrow one, are dropped.
        wide_outline = wide.edges() & outline
        pairs = wide_outline.separation_check(
            outline, round(SEARCH_FACTOR * space / dbu),
            metrics=db.Metrics.Euclidian, min_projection=round(run / dbu) + 1)
        distances = [pair.distance() for pair in pairs.each()]

        too_close = db.EdgePairs()
        for pair in pairs.each():
            if pair.distance() < round(space / dbu):
                too_close.insert(pair)
        violations = too_close.polygons().merged().count()

        if distances:
            lines.append(f"{name}_{figure}_space_min_um = {min(distances) * dbu:.3f}")
        elif not wide.is_empty():
            lines.append(f"{name}: no space below {SEARCH_FACTOR * space:g} um beside a line "
                         f"wider than {width:g} um over a run above {run:g} um ({rule})")
        lines.append(f"{name}_{figure}_violations = {violations}")
        passed = passed and violations == 0
    return lines, passed


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None

    try:
        layout, top = load_top(path, top_name)

        # Every layout of the macro has Activ and Metal1, so a layout without
        # either is taken as drawn on the wrong layers and fails. Metal2 to
        # TopMetal2 may be absent and then have nothing to check.
        if flat_region(layout, top, METALS[0][1]).is_empty():
            raise InputError(f"no Metal1 8/0 in {top.name}, the metal rules cannot run")
        lines, passed = check_lu_a(layout, top)
        lu_b_lines, lu_b_passed = check_lu_b(layout, top)
        lines += lu_b_lines
        passed = passed and lu_b_passed
        for name, layer, rules in METALS:
            metal_lines, metal_passed = check_metal(layout, top, name, layer, rules)
            lines += metal_lines
            passed = passed and metal_passed
    except InputError as error:
        print(f"rules: {error}")
        print("rules: fail")
        return 2

    for line in lines:
        print(line)
    print("rules: pass" if passed else "rules: fail")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
