#!/usr/bin/env python3
"""Latch-up (LU.b) and wide-metal spacing checks on a flattened SG13G2 GDS."""
import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_DISTANCE = 20.0

# layer, (rule, width above, parallel run above, min space) in um
# TopMetal1 has no wide-line spacing rule in the kit.
WIDE_METAL = {
    "Metal1": ((8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    "Metal2": ((10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    "Metal3": ((30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    "Metal4": ((50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    "Metal5": ((67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    "TopMetal2": ((134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
}


class LayoutError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has top cells {names}, pick one with --top")
        top = tops[0]

    layout.flatten(top.cell_index(), -1, True)
    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.shapes(index))
    shapes.merge()
    return shapes


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def check_latchup(layout, top):
    # N+ Activ, pSD tie and PWell (neither NWell nor PWell:block) as in the kit's LU.b, gates kept.
    # We also want a Cont on each tie and flag every part of the N+ out of reach, where the
    # kit's deck passes a whole N+ shape once any part of it is within reach.
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)

    nplus = activ - psd - region(layout, top, NSD_BLOCK) - well
    ties = (activ & psd) - well
    ties = ties.interacting(region(layout, top, CONT))

    # A 128-gon with vertices on the axes reaches exactly 20 um along x and y and
    # falls short by at most 6 nm on the diagonals.
    radius = round(LU_B_DISTANCE / dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 128)
    reach = ties.minkowski_sum(circle)

    return [("LU.b", "Activ", box_text(polygon.bbox(), dbu))
            for polygon in (nplus - reach).each()]


def check_wide_metal(layout, top):
    dbu = layout.dbu
    violations = []
    for name, (layer, rules) in WIDE_METAL.items():
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        candidates = metal - region(layout, top, IND) if name == "TopMetal2" else metal

        for rule, width, run, space in rules:
            half = round(width / 2 / dbu)
            wide = candidates.sized(-half).sized(half) & metal
            narrow = metal - wide

            # The run must be more than the limit, so the projection needs one grid step beyond it.
            # Wide parts are checked among themselves and the rest against them, because the whole
            # layer against its wide parts misses gaps between two wide lines (coincident edges shield).
            options = dict(metrics=db.Region.Projection, min_projection=round(run / dbu) + 1,
                           zero_distance_mode=db.Region.NeverIncludeZeroDistance)
            gaps = wide.space_check(round(space / dbu), **options)
            gaps += narrow.separation_check(wide, round(space / dbu), **options)

            for pair in gaps.each():
                location = box_text(pair.bbox(), dbu)
                violations.append((rule, name, f"{location}, space {pair.distance() * dbu:.3f} um"))
    return violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    failed = False
    for name, check in (("LU.b", check_latchup), ("wide_metal_spacing", check_wide_metal)):
        violations = check(layout, top)
        print(f"{name} violations = {len(violations)}")
        for rule, layer, location in violations:
            print(f"  {rule} {layer} {location}")
        failed = failed or bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
