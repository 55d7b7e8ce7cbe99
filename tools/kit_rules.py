"""Measure the substrate-tie distance (LU.b) and the wide-metal spacing rules on a GDS."""
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH = 20.0

# layer, width above which a line is wide, parallel run above which the rule holds, least space
WIDE_SPACING = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def flat_region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: the top cell is empty")
    return layout, tops[0]


def untied_nplus(layout, top):
    """Parts of N+ active outside a well that lie farther than TIE_REACH from a contacted P+ tie."""
    units = round(1 / layout.dbu)
    active = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    well = flat_region(layout, top, NWELL)
    nplus = active - psd - well
    ties = ((active & psd) - well).interacting(flat_region(layout, top, CONT))
    reach = ties.sized(round(TIE_REACH * units))
    return nplus - reach


def spacing_faults(layout, top, pair, width, run, space):
    """Edge pairs closer than space where one side is a line wider than width over a run above run."""
    units = round(1 / layout.dbu)
    metal = flat_region(layout, top, pair)
    half = round(width * units / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space * units), False, db.Metrics.Projection, None, round(run * units) + 1, None)
    found = []
    for edge_pair in pairs.each():
        marker = db.Region(edge_pair.polygon(0)).sized(1)
        if not (wide & marker).is_empty():
            found.append(edge_pair)
    return found


def main(arguments):
    if len(arguments) != 1:
        raise RuleError("usage: kit_rules.py FILE.gds")
    layout, top = read_top(arguments[0])
    failures = 0

    untied = untied_nplus(layout, top)
    if untied.is_empty():
        print(f"LU.b pass: every N+ area outside a well lies within {TIE_REACH:g} um of a substrate tie")
    else:
        failures += 1
        box = untied.bbox()
        print(f"LU.b fail: {untied.count()} N+ parts farther than {TIE_REACH:g} um from a tie, within "
              f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
              f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")

    for name, pair, width, run, space in WIDE_SPACING:
        rule = f"{name} space {space:g} um beside width above {width:g} um, run above {run:g} um"
        faults = spacing_faults(layout, top, pair, width, run, space)
        if not faults:
            print(f"{rule}: pass")
            continue
        failures += 1
        first = faults[0].bbox()
        print(f"{rule}: fail, {len(faults)} places, first at "
              f"({first.left * layout.dbu:.3f}, {first.bottom * layout.dbu:.3f}) um")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuleError as error:
        print(f"kit_rules: {error}")
        sys.exit(2)
