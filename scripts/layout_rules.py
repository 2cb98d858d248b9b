"""Latch-up tie distance and wide-line spacing on an IHP SG13G2 GDS."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    wider_than: float
    space: float
    run_above: float = 0.0


WIDE_RULES = [
    WideRule("M1 wide", (8, 0), 0.3, 0.22),
    *(WideRule(f"M{level} wide", layer, 0.39, 0.24, 1.0)
      for level, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))),
    *(WideRule(f"M{level} wide 10", layer, 10.0, 0.6, 10.0)
      for level, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))),
    WideRule("TM2 wide", (134, 0), 5.0, 5.0, 50.0),
]


class InputError(Exception):
    pass


def read(path, top_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: can't read: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path}: no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disc(radius_dbu, points=64):
    # Put the vertices on the circle, so that every edge lies inside it and the reach is never overstated
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * step / points)),
                                round(radius_dbu * math.sin(2 * math.pi * step / points)))
                       for step in range(points)])


def tie_distance(layout, top):
    """Parts of N+ active outside any NWell that lie farther than 20 um from a contacted substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    outside = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    n_plus = activ - psd - region(layout, top, NSD_BLOCK) - outside
    ties = ((activ & psd) - outside).interacting(region(layout, top, CONT))
    if n_plus.is_empty():
        return n_plus, ties
    if ties.is_empty():
        return n_plus, ties

    reach = ties.minkowski_sum(disc(round(TIE_REACH / layout.dbu)))
    return n_plus - reach, ties


def wide_spacing(layout, top, rule):
    """Edge pairs where a line wider than the rule's width comes too close to other metal."""
    metal = region(layout, top, rule.layer)
    if metal.is_empty():
        return db.EdgePairs()

    # Open the metal by just over half the width, which keeps only lines strictly wider than it
    half = round(rule.wider_than / layout.dbu) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()

    # Measure the wide lines against the rest of the metal, then against each other. KLayout finds nothing
    # between a region and a copy of itself, so the two checks are kept apart.
    space = round(rule.space / layout.dbu)
    run = round(rule.run_above / layout.dbu) + 1 if rule.run_above else None
    options = dict(whole_edges=False, metrics=db.Region.Projection, ignore_angle=None, min_projection=run,
                   max_projection=None, zero_distance_mode=db.Region.NeverIncludeZeroDistance)
    pairs = wide.separation_check(metal - wide, space, **options)
    pairs += wide.space_check(space, **options)
    return pairs


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the file holds more than one")
    parser.add_argument("--show", type=int, default=5, help="violations printed for each rule")
    arguments = parser.parse_args(argv)

    try:
        layout, top = read(arguments.gds, arguments.top)
    except InputError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    print(f"layout_rules: {arguments.gds}, top cell {top.name}")
    failed = 0

    # Check the tie distance
    far, ties = tie_distance(layout, top)
    far_parts = list(far.each())
    status = "FAIL" if far_parts else "pass"
    print(f"{status} LU.b: {len(far_parts)} N+ part(s) farther than {TIE_REACH:g} um from {ties.count()} substrate tie(s)")
    for polygon in far_parts[:arguments.show]:
        print(f"    at {where(polygon.bbox(), layout.dbu)}")
    failed += bool(far_parts)

    # Check the wide-line spacing, layer by layer
    for rule in WIDE_RULES:
        pairs = list(wide_spacing(layout, top, rule).each())
        status = "FAIL" if pairs else "pass"
        run = f" over a run above {rule.run_above:g} um" if rule.run_above else ""
        print(f"{status} {rule.name}: {len(pairs)} place(s) under {rule.space:g} um beside a line wider than "
              f"{rule.wider_than:g} um{run}")
        for pair in pairs[:arguments.show]:
            print(f"    at {where(pair.bbox(), layout.dbu)}")
        failed += bool(pairs)

    print(f"layout_rules: {'FAIL' if failed else 'pass'}, {failed} rule(s) violated")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
