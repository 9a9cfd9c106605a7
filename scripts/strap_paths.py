"""Partial inductance of the paths from a strap's feed point to its taps, every tap carrying an equal share."""

import math
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_params import bar_inductance

# a leg: (along_x, offset_um, start_um, end_um, width_um), on its centre line, walked from the tap to the feed


class PathError(Exception):
    pass


def mutual_inductance(first, second, thickness_um):
    """Mutual partial inductance of two parallel legs, both taken along +x or +y, as filaments on their centre lines."""
    if first[0] != second[0]:
        return 0.0
    distance = abs(first[1] - second[1])
    # collinear legs: the section's geometric mean distance, as in the self term
    distance = max(distance, 0.2235 * ((first[4] + second[4]) / 2 + thickness_um))
    a1, a2 = sorted(first[2:4])
    b1, b2 = sorted(second[2:4])

    def term(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)

    return 1e-7 * (term(a2 - b1) - term(a2 - b2) - term(a1 - b1) + term(a1 - b2)) * 1e-6


def ends(leg):
    along_x, offset, start, end, _ = leg
    return [(start, offset), (end, offset)] if along_x else [(offset, start), (offset, end)]


def split(leg, lines):
    """The leg cut wherever another path starts, bends or joins it, so that shared pieces match exactly."""
    along_x, offset, start, end, width = leg
    low, high = min(start, end), max(start, end)
    inner = sorted(c for c in lines[(along_x, offset)] if low < c < high)
    if start > end:
        inner.reverse()
    stops = [start] + inner + [end]
    return [(along_x, offset, a, b, width) for a, b in zip(stops, stops[1:])]


def path_inductances(routes, thickness_um):
    """Length of each route and the inductance in series with its tap: the tap's voltage over its own current."""
    if not routes:
        raise PathError("no path to measure")
    for route in routes:
        if not route:
            raise PathError("a path of no length")
    routes = [[(leg[0], *(round(value, 6) for value in leg[1:4]), leg[4]) for leg in route] for route in routes]
    lines = defaultdict(set)
    for route in routes:
        for leg in route:
            for x, y in ends(leg):
                lines[(True, y)].add(x)
                lines[(False, x)].add(y)

    # currents of the pieces, along +x or +y
    share = 1 / len(routes)
    current = defaultdict(float)
    walks = []
    for route in routes:
        walk = []
        for leg in route:
            for along_x, offset, start, end, width in split(leg, lines):
                key = (along_x, offset, min(start, end), max(start, end), width)
                sign = 1.0 if end > start else -1.0
                walk.append((key, sign))
                current[key] += sign * share
        walks.append(walk)

    def coupling(first, second):
        if first == second:
            return bar_inductance(first[3] - first[2], first[4], thickness_um)
        return mutual_inductance(first, second, thickness_um)

    results = []
    for route, walk in zip(routes, walks):
        voltage = sum(sign * coupling(key, other) * flow for key, sign in walk for other, flow in current.items())
        results.append({"length_um": sum(abs(leg[3] - leg[2]) for leg in route), "inductance": voltage / share})
    return results


def parallel(results):
    return 1 / sum(1 / result["inductance"] for result in results)


def equivalent_length(inductance, width_um, thickness_um):
    """Length of a bar of the given section with the given partial inductance."""
    low, high = 0.25 * (width_um + thickness_um), 1e5
    if not bar_inductance(low, width_um, thickness_um) < inductance < bar_inductance(high, width_um, thickness_um):
        raise PathError(f"no bar of {width_um} um width has {inductance * 1e12:.3f} pH")
    for _ in range(100):
        middle = (low + high) / 2
        if bar_inductance(middle, width_um, thickness_um) < inductance:
            low = middle
        else:
            high = middle
    return (low + high) / 2
