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
from gen_params import bar_inductance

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


def bars(boxes, start, end, dbu):
    """Straight bars along each rectangle's centre line between the points where the current enters and leaves."""
    along = axes(boxes, start, end)
    points = [start] + [junction(boxes[index], boxes[index + 1], along[index], along[index + 1]) for index in range(len(boxes) - 1)] + [end]
    segments = []
    for box, along_x, entry, leave in zip(boxes, along, points, points[1:]):
        length = abs(leave.x - entry.x) if along_x else abs(leave.y - entry.y)
        width = box.height() if along_x else box.width()
        if length == 0:
            continue
        if segments and segments[-1]["along_x"] == along_x:
            if segments[-1]["width"] != width:
                raise StrapError(f"collinear strap rectangles of unequal width ({segments[-1]['width'] * dbu} and "
                                 f"{width * dbu} um) are not reduced to one bar")
            segments[-1]["length"] += length
        else:
            segments.append({"along_x": along_x, "length": length, "width": width})
    if not segments:
        raise StrapError("the pin sits on the cuts' centre, so the strap has no length")
    if len(segments) > 2:
        # parallel segments of a longer path couple, and the sum of self terms would be wrong
        raise StrapError(f"a strap path of {len(segments)} bars is not reduced; only straight and L-shaped straps are")
    return [{"length_um": segment["length"] * dbu, "width_um": segment["width"] * dbu} for segment in segments]


def measure(path, top_name, thickness_um, name="e1"):
    layout, top = read_top(path, top_name)
    boxes, pin, cuts = net_boxes(layout, top, name)
    centre = db.Point(round(sum(cut.center().x for cut in cuts) / len(cuts)), round(sum(cut.center().y for cut in cuts) / len(cuts)))
    result = bars(box_path(boxes, centre, pin), centre, pin, layout.dbu)
    for bar in result:
        bar["thickness_um"] = thickness_um
        bar["inductance"] = bar_inductance(bar["length_um"], bar["width_um"], thickness_um)
    return {"bars": result, "cuts": len(cuts), "inductance": sum(bar["inductance"] for bar in result)}


def strap_text(result, top_name):
    lines = [f"# e1 strap of {top_name}, measured by scripts/strap_inductance.py; {result['cuts']} TopVia2 cuts",
             f"l_strap_ph = {result['inductance'] * 1e12:.4f}"]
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
    for number, bar in enumerate(result["bars"], 1):
        print(f"bar {number}: length_um = {bar['length_um']:.3f} width_um = {bar['width_um']:.3f} "
              f"thickness_um = {bar['thickness_um']:.3f} inductance_ph = {bar['inductance'] * 1e12:.3f}")
    print(f"l_strap_ph = {result['inductance'] * 1e12:.3f}")
    if args.output is not None:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(strap_text(result, args.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
