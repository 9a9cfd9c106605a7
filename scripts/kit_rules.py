#!/usr/bin/env python3
"""Measures LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS of the drawn core."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gds_file import LayoutError, read_top

ROOT = Path(__file__).resolve().parents[1]

# layers of the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LUB_LIMIT_UM = 20.0
DISK_VERTICES = 128


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float


SPACING_RULES = [SpacingRule("M1.e", METAL1, 0.30, 1.0, 0.22), SpacingRule("M1.f", METAL1, 10.0, 10.0, 0.60)]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES += [SpacingRule(f"M{number}.e", layer, 0.39, 1.0, 0.24), SpacingRule(f"M{number}.f", layer, 10.0, 10.0, 0.60)]
# the kit deck leaves out IND regions here; the specification does not, and the coils are outside the core
SPACING_RULES.append(SpacingRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))


class RuleError(LayoutError):
    pass


def load(path, top_name):
    layout, top = read_top(path, top_name)
    for layer, name in ((ACTIV, "Activ"), (METAL1, "Metal1")):
        if flat(layout, top, layer).is_empty():
            raise RuleError(f"{top_name} has no {name} shape ({layer[0]}/{layer[1]}), so it is no drawn core of this kit")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


# latch-up: the kit deck's derivations of N+ outside a well and of a substrate tie

def latchup_layers(layout, top):
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    digisub = flat(layout, top, DIGISUB)
    no_pwell = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK) + (digisub - digisub.sized(-1))
    n_plus = (activ - (psd + flat(layout, top, NSD_BLOCK))) - no_pwell
    ties = (activ & psd) - no_pwell
    return n_plus, ties


def disk(radius):
    """Polygon inscribed in a circle of the radius, so that it never covers a point farther away."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                       int(radius * math.sin(2 * math.pi * k / DISK_VERTICES))) for k in range(DISK_VERTICES)]
    return db.Polygon(points)


def convex_pieces(ties):
    # convex pieces, because a tie ring's hole must survive the Minkowski sum
    pieces = db.Region()
    pieces.merged_semantics = False
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            pieces.insert(db.Polygon(piece))
    return pieces


def uncovered(area, pieces, radius):
    window = db.Region(area.bbox().enlarged(radius, radius))
    nearby = pieces.interacting(window)
    nearby.merged_semantics = False
    return area - nearby.minkowski_sum(disk(radius))


def farthest_from_ties(area, ties, limit):
    """Largest distance from any point of the area to the nearest tie, in dbu, with the farthest place.

    Bisection on the radius at which the ties' Minkowski sum with a disk covers the whole area.
    """
    if ties.is_empty():
        return math.inf, area.bbox().center()
    pieces = convex_pieces(ties)
    reach = area.bbox() + ties.bbox()
    low, high = 0, max(1, limit)
    while not uncovered(area, pieces, high).is_empty():
        if high > 2 * max(reach.width(), reach.height()):
            return math.inf, area.bbox().center()
        low, high = high, 2 * high
    while high - low > 2:
        middle = (low + high) // 2
        if uncovered(area, pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    remainder = uncovered(area, pieces, low)
    place = remainder.bbox().center() if not remainder.is_empty() else area.bbox().center()
    return high, place


def latchup(layout, top):
    n_plus, ties = latchup_layers(layout, top)
    limit = to_dbu(layout, LUB_LIMIT_UM)
    if n_plus.is_empty():
        return {"areas": 0, "max": 0.0, "place": None, "violations": 0}
    worst, place = farthest_from_ties(n_plus, ties, limit)
    beyond = n_plus if ties.is_empty() else n_plus.interacting(uncovered(n_plus, convex_pieces(ties), limit))
    return {"areas": n_plus.count(), "max": worst * layout.dbu, "place": place, "violations": beyond.count()}


# spacing beside a wide line, built as the kit deck builds it

def spacing(layout, top, rule, search_factor=2.0):
    metal = flat(layout, top, rule.layer)
    half = to_dbu(layout, rule.width_um / 2)
    wide = metal.sized(-half).sized(half) & metal
    run = to_dbu(layout, rule.run_um) + 1
    limit = to_dbu(layout, rule.space_um)

    # unshielded: where two wide lines face each other, each line's wide part lies on its own
    # edge, and with shielding on that edge hides the pair (the kit deck, run here flat and deep, reports no such pair)
    def pairs(distance):
        return metal.separation_check(wide, distance, False, db.Region.Projection, None, run, None, False)

    found = [pair.distance() for pair in pairs(int(limit * search_factor)).each()]
    # a pair of two wide lines comes once from each side; a place is counted once
    violations = {pair.bbox() for pair in pairs(limit).each() if pair.distance() < limit}
    return {"min": min(found) * layout.dbu if found else None, "search": limit * search_factor * layout.dbu,
            "violations": len(violations), "wide": wide.count(),
            "places": sorted((box.center().x * layout.dbu, box.center().y * layout.dbu) for box in violations)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build" / "layout" / "lna_core.gds")
    parser.add_argument("--top", default="lna_core")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    failed = False
    lub = latchup(layout, top)
    where = f" at ({lub['place'].x * layout.dbu:.2f}, {lub['place'].y * layout.dbu:.2f}) um" if lub["place"] else ""
    print(f"LU.b: n_plus_areas = {lub['areas']}")
    print(f"LU.b: lub_max_um = {lub['max']:.3f}{where} (limit {LUB_LIMIT_UM})")
    print(f"LU.b: violations = {lub['violations']}")
    if lub["violations"]:
        print(f"LU.b: FAIL, an N+ area reaches {lub['max']:.3f} um from the nearest substrate tie")
    failed |= lub["violations"] > 0

    for rule in SPACING_RULES:
        result = spacing(layout, top, rule)
        smallest = f"{result['min']:.3f}" if result["min"] is not None else f"none below {result['search']:.2f}"
        print(f"{rule.name}: min_space_um = {smallest} (limit {rule.space_um}, width > {rule.width_um}, run > {rule.run_um})")
        print(f"{rule.name}: violations = {result['violations']}")
        for x, y in result["places"]:
            print(f"{rule.name}: violation at ({x:.3f}, {y:.3f}) um")
        if result["violations"]:
            print(f"{rule.name}: FAIL")
        failed |= result["violations"] > 0

    print("kit_rules: FAIL" if failed else "kit_rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
