#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 drawing layers
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Every part of an N+ area outside an NWell lies within this distance of a substrate tie (LU.b)
TIE_DISTANCE_UM = 20.0

# Shapes lie on the 5 nm manufacturing grid, so "wider than W" means at least W + 5 nm
GRID_UM = 0.005

# Sides of the polygon that stands for a circle when the tie region is grown
CIRCLE_POINTS = 256

# The tie distance is found to this resolution
DISTANCE_STEP_UM = 0.001


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[WideRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[WideRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Layers the drawn array must have, so a missing one fails instead of passing empty
REQUIRED = ["Activ", "Metal1", "Metal2"]


class LayoutError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius_dbu):
    """A polygon inscribed in the circle, so a grown region never reaches past the true distance."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance_um(layout, top):
    """Largest distance from any part of an N+ area outside an NWell to the nearest substrate tie."""
    activ, psd, nwell = (shapes(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    dbu = layout.dbu

    def covered(distance_um):
        radius = round(distance_um / dbu)
        grown = ties.minkowski_sum(circle(radius)) if radius > 0 else ties
        return (n_plus - grown).is_empty()

    # bracket, then bisect
    low, high = 0.0, 1.0
    for _ in range(20):
        if covered(high):
            break
        low, high = high, 2 * high
    else:
        return math.inf
    while high - low > DISTANCE_STEP_UM:
        middle = 0.5 * (low + high)
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def wide_spaces(layout, top, rule):
    """Spaces beside lines wider than the rule's width over a parallel run above its run.

    Returns (smallest space in um, or None where no such space lies within twice the rule,
    number of spaces below the rule, number of wide line parts).
    """
    metal = shapes(layout, top, METALS[rule.layer])
    if metal.is_empty():
        return None, 0, 0
    dbu = layout.dbu
    half = round((rule.width_um + GRID_UM) / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    wide_edges = wide.edges() & metal.edges()
    if wide_edges.is_empty():
        return None, 0, 0

    run = round(rule.run_um / dbu) + 1
    pairs = metal.space_check(round(2 * rule.space_um / dbu), False, db.Region.Projection, None, run, None)
    smallest, violations = None, 0
    for pair in pairs.each():
        beside = [(db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second)]
        if max(beside) < run:
            continue
        space = pair.distance() * dbu
        smallest = space if smallest is None else min(smallest, space)
        violations += space < rule.space_um - dbu / 2
    return smallest, violations, wide.count()


def check(path):
    """Print every figure of one layout and return the number of failures."""
    layout, top = load(path)
    print(f"check_rules: {path}, top cell {top.name}")
    missing = [name for name, layer in [("Activ", ACTIV), *METALS.items()] if name in REQUIRED
               and (layout.find_layer(*layer) is None or shapes(layout, top, layer).is_empty())]
    if missing:
        raise LayoutError(f"{path} has no shapes on {', '.join(missing)}")

    failures = 0
    distance = tie_distance_um(layout, top)
    print(f"{top.name}: lu_b_worst_um = {distance:.3f} (at most {TIE_DISTANCE_UM:g})")
    failures += distance > TIE_DISTANCE_UM

    for rule in WIDE_RULES:
        smallest, violations, lines = wide_spaces(layout, top, rule)
        if not lines:
            print(f"{top.name}: {rule.name}: no {rule.layer} line wider than {rule.width_um:g} um")
            continue
        if smallest is None:
            print(f"{top.name}: {rule.name}: {lines} {rule.layer} lines wider than {rule.width_um:g} um, none with "
                  f"a space under {2 * rule.space_um:g} um over a run above {rule.run_um:g} um")
            continue
        print(f"{top.name}: {rule.name}: smallest space {smallest:.3f} um (at least {rule.space_um:g}), "
              f"{violations} below it")
        failures += violations
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failures = 0
    for path in args.gds:
        try:
            failures += check(path)
        except LayoutError as error:
            print(f"check_rules: {error}", file=sys.stderr)
            return 2
    print(f"check_rules: {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
