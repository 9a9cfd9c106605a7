#!/usr/bin/env python3
"""Partial inductance of the e1 strap, measured from the drawn TopMetal2 shapes of the core."""

import argparse
import sys
import tomllib
from collections import deque
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gds_file import LayoutError, read_top
from strap_paths import PathError, equivalent_length, parallel, path_inductances

ROOT = Path(__file__).resolve().parents[1]

TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)


class StrapError(LayoutError):
    pass


def flat_polygons(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    shapes = top.begin_shapes_rec(index)
    polygons = []
    while not shapes.at_end():
        if shapes.shape().is_box() or shapes.shape().is_polygon() or shapes.shape().is_path():
            polygons.append(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return polygons


def label_point(layout, top, name):
    points = set()
    # text purpose first; a pin label only where there is none
    for layer in (TOPMETAL2_TEXT, TOPMETAL2_PIN):
        index = layout.find_layer(*layer)
        if index is not None and not points:
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text.string == name:
                    points.add(shape.text.trans.disp.to_p())
    if not points:
        raise StrapError(f"no {name} label on TopMetal2 in {top.name}")
    if len(points) > 1:
        raise StrapError(f"{len(points)} {name} labels on TopMetal2 in {top.name}")
    return points.pop()


def net_boxes(layout, top, name):
    """The drawn TopMetal2 rectangles that touch the label's shape, the label's point and the net's TopVia2 cuts."""
    point = label_point(layout, top, name)
    metal = flat_polygons(layout, top, TOPMETAL2)
    merged = db.Region(metal)
    merged.merge()
    net = [polygon for polygon in merged.each() if polygon.inside(point)]
    if not net:
        raise StrapError(f"the {name} label lies on no TopMetal2 shape")
    net_region = db.Region(net[0])
    drawn = [polygon for polygon in metal if not (db.Region(polygon) & net_region).is_empty()]
    boxes = []
    for polygon in drawn:
        if not polygon.is_box():
            raise StrapError(f"TopMetal2 shape of {name} at {polygon.bbox()} is no rectangle, so it is not reduced to bars")
        boxes.append(polygon.bbox())
    cuts = [polygon.bbox() for polygon in flat_polygons(layout, top, TOPVIA2) if not (db.Region(polygon) & net_region).is_empty()]
    if not cuts:
        raise StrapError(f"no TopVia2 on {name}")
    return boxes, point, cuts


def contact(first, second):
    overlap = first & second
    return not overlap.empty() and (overlap.width() > 0 or overlap.height() > 0)


def box_path(boxes, start, end):
    """Fewest rectangles from one holding the start point to one holding the end point."""
    starts = [index for index, box in enumerate(boxes) if box.contains(start)]
    if not starts:
        raise StrapError("the centre of the TopVia2 cuts lies on no rectangle of the strap")
    previous = {index: None for index in starts}
    queue = deque(starts)
    while queue:
        index = queue.popleft()
        if boxes[index].contains(end):
            path = []
            while index is not None:
                path.append(index)
                index = previous[index]
            return [boxes[index] for index in reversed(path)]
        for other, box in enumerate(boxes):
            if other not in previous and contact(boxes[index], box):
                previous[other] = index
                queue.append(other)
    raise StrapError("no path of touching rectangles from the cuts to the pin")


def axes(boxes, start, end):
    """True where a rectangle carries its current along x: its long side, or for a square its neighbour's."""
    result = [None if box.width() == box.height() else box.width() > box.height() for box in boxes]
    for index in list(range(len(boxes))) + list(reversed(range(len(boxes)))):
        if result[index] is None:
            neighbours = [result[other] for other in (index - 1, index + 1) if 0 <= other < len(boxes)]
            known = [axis for axis in neighbours if axis is not None]
            if known:
                result[index] = known[0]
    if None in result:
        result = [abs(end.x - start.x) >= abs(end.y - start.y)] * len(boxes)
    return result


def junction(first, second, first_along_x, second_along_x):
    """Where the current passes from one rectangle to the next: the crossing of their centre lines at a bend."""
    if first_along_x == second_along_x:
        return (first & second).center()
    horizontal, vertical = (first, second) if first_along_x else (second, first)
    return db.Point(vertical.center().x, horizontal.center().y)


def legs(boxes, start, end, dbu):
    """Straight legs along each rectangle's centre line between the points where the current enters and leaves."""
    along = axes(boxes, start, end)
    points = [start] + [junction(boxes[index], boxes[index + 1], along[index], along[index + 1]) for index in range(len(boxes) - 1)] + [end]
    result = []
    for box, along_x, entry, leave in zip(boxes, along, points, points[1:]):
        width = box.height() if along_x else box.width()
        offset = box.center().y if along_x else box.center().x
        first, last = (entry.x, leave.x) if along_x else (entry.y, leave.y)
        if first == last:
            continue
        if result and result[-1][0] == along_x:
            if result[-1][4] != width:
                raise StrapError(f"collinear strap rectangles of unequal width ({result[-1][4] * dbu} and "
                                 f"{width * dbu} um) are not reduced to one bar")
            result[-1][3] = last
        else:
            result.append([along_x, offset, first, last, width])
    if not result:
        raise StrapError("the pin sits on the cuts' centre, so the strap has no length")
    return [(along_x, offset * dbu, first * dbu, last * dbu, width * dbu) for along_x, offset, first, last, width in result]


def taps(cuts, dbu):
    """One tap for each via array, at the centre of its cuts: cuts closer than 2 um are taken as one array."""
    grown = db.Region(cuts).sized(round(1.0 / dbu))
    grown.merge()
    result = []
    for island in grown.each():
        inside = [cut for cut in cuts if island.inside(cut.center())]
        centre = db.Point(round(sum(cut.center().x for cut in inside) / len(inside)),
                          round(sum(cut.center().y for cut in inside) / len(inside)))
        result.append((centre, len(inside)))
    return sorted(result, key=lambda tap: (tap[0].x, tap[0].y))


def measure(path, top_name, thickness_um, name="e1"):
    layout, top = read_top(path, top_name)
    boxes, pin, cuts = net_boxes(layout, top, name)
    routes, paths = [], []
    for centre, count in taps(cuts, layout.dbu):
        route = legs(box_path(boxes, centre, pin), centre, pin, layout.dbu)
        routes.append(route)
        paths.append({"tap_um": (centre.x * layout.dbu, centre.y * layout.dbu), "cuts": count,
                      "bars": [{"length_um": abs(leg[3] - leg[2]), "width_um": leg[4]} for leg in route]})
    try:
        for entry, result in zip(paths, path_inductances(routes, thickness_um)):
            entry.update(result)
        inductance = parallel(paths)
        width = routes[0][-1][4]
        bar = {"length_um": equivalent_length(inductance, width, thickness_um), "width_um": width,
               "thickness_um": thickness_um, "inductance": inductance}
    except PathError as error:
        raise StrapError(str(error)) from error
    return {"paths": paths, "bars": [bar], "cuts": len(cuts), "inductance": inductance}


def strap_text(result, top_name):
    lines = [f"# e1 strap of {top_name}, measured by scripts/strap_inductance.py; {result['cuts']} TopVia2 cuts "
             f"in {len(result['paths'])} stacks",
             "# a path's inductance is its tap's voltage over its own current while every tap carries an",
             "# equal share; l_strap is the paths in parallel, the strap as Q1's one emitter node sees it.",
             "# The generator sums the bars, so the table holds one bar of the feed's width with that",
             "# partial inductance.",
             f"l_strap_ph = {result['inductance'] * 1e12:.4f}"]
    for path in result["paths"]:
        lines += ["", "[[path]]", f"tap_um = [{path['tap_um'][0]:.3f}, {path['tap_um'][1]:.3f}]",
                  f"length_um = {path['length_um']:.3f}", f"inductance_ph = {path['inductance'] * 1e12:.4f}"]
    for bar in result["bars"]:
        lines += ["", "[[bar]]", f"length_um = {bar['length_um']:.3f}", f"width_um = {bar['width_um']:.3f}",
                  f"thickness_um = {bar['thickness_um']:.3f}", f"inductance_ph = {bar['inductance'] * 1e12:.4f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build" / "layout" / "lna_core.gds")
    parser.add_argument("output", nargs="?", type=Path)
    parser.add_argument("--top", default="lna_core")
    parser.add_argument("--design", type=Path, default=ROOT / "design" / "amrova.toml",
                        help="design inputs holding TopMetal2's thickness in [strap]")
    args = parser.parse_args(argv)
    try:
        try:
            thickness = tomllib.loads(args.design.read_text())["strap"]["thickness_um"]
        except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
            raise StrapError(f"no TopMetal2 thickness in {args.design}: {error}") from error
        result = measure(args.gds, args.top, thickness)
    except LayoutError as error:
        print(f"strap_inductance: {error}", file=sys.stderr)
        return 2
    for path in result["paths"]:
        x, y = path["tap_um"]
        print(f"path from the stack at ({x:.2f}, {y:.2f}) um: length_um = {path['length_um']:.3f} "
              f"inductance_ph = {path['inductance'] * 1e12:.3f}")
    print(f"l_strap_ph = {result['inductance'] * 1e12:.3f}")
    if args.output is not None:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(strap_text(result, args.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
