import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

try:
    import klayout.db as kdb
except ImportError:
    sys.exit("rules: the klayout Python module is missing (pip package klayout)")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH = 20.0

# a polygon of this many sides stands in for the circle around a tie
DISK_SIDES = 512

GDS_HEADER = b"\x00\x06\x00\x02"


class WideRule(NamedTuple):
    layer: str
    number: tuple
    width: float
    run: float
    space: float


WIDE_RULES = [
    WideRule("Metal1", (8, 0), 0.3, 1.0, 0.22),
    WideRule("Metal1", (8, 0), 10.0, 10.0, 0.6),
    *(rule for name, number in [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]
      for rule in (WideRule(name, number, 0.39, 1.0, 0.24), WideRule(name, number, 10.0, 10.0, 0.6))),
    WideRule("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class Violation(NamedTuple):
    layer: str
    x: float
    y: float
    value: float
    limit: float


class RuleError(Exception):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path}: no cell named {top}")
    else:
        tops = list(layout.each_top_cell())
        if not tops:
            raise RuleError(f"{path}: the GDS holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(layout.cell(index).name for index in tops))
            raise RuleError(f"{path}: several top cells ({names}), choose one with --top")
        cell = layout.cell(tops[0])

    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {cell.name} is empty")

    cell.flatten(True)
    return layout, cell


def shapes(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius, sides=DISK_SIDES):
    # circumscribe the circle, with one grid step spare for rounding, so that every point within the
    # radius is covered and only points up to about 2 grid steps beyond it can pass
    corner = radius / math.cos(math.pi / sides) + 1
    points = [kdb.Point(round(corner * math.cos(2 * math.pi * (k + 0.5) / sides)),
                        round(corner * math.sin(2 * math.pi * (k + 0.5) / sides))) for k in range(sides)]
    return kdb.Polygon(points)


def segments(region):
    ends = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return np.array(ends, dtype=float).reshape(-1, 4)


def nearest(points, lines, chunk=256):
    start, direction = lines[:, :2], lines[:, 2:] - lines[:, :2]
    length = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    result = []
    for offset in range(0, len(points), chunk):
        block = points[offset:offset + chunk, None, :]
        fraction = np.clip(((block - start) * direction).sum(axis=2) / length, 0, 1)
        gap = block - start - fraction[..., None] * direction
        result.append(np.sqrt((gap ** 2).sum(axis=2)).min(axis=1))
    return np.concatenate(result)


def samples(polygon, steps=16):
    # corners alone miss a worst point in the middle of an area that ties surround on every side
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    for hole in range(polygon.holes()):
        points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    box = polygon.bbox()
    for x in np.linspace(box.left, box.right, steps + 1):
        for y in np.linspace(box.bottom, box.top, steps + 1):
            point = kdb.Point(round(x), round(y))
            if polygon.inside(point):
                points.append((point.x, point.y))
    return np.array(points, dtype=float)


def lu_b(layout, cell, reach=TIE_REACH):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"cell {cell.name} holds no Activ {ACTIV[0]}/{ACTIV[1]}, so LU.b cannot be judged")

    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    unit = layout.dbu

    if ties.is_empty():
        return [Violation("N+", polygon.bbox().center().x * unit, polygon.bbox().center().y * unit, math.inf, reach)
                for polygon in nplus.each()]

    far = nplus - ties.minkowski_sum(disk(reach / unit))
    lines = segments(ties)
    found = []
    for polygon in far.each():
        points = samples(polygon)
        distance = nearest(points, lines)
        worst = int(distance.argmax())
        found.append(Violation("N+", points[worst, 0] * unit, points[worst, 1] * unit, distance[worst] * unit, reach))
    return sorted(found, key=lambda violation: (-violation.value, violation.x, violation.y))


def wide_spacing(layout, cell):
    unit = layout.dbu
    exclude_zero = kdb.ZeroDistanceMode.NeverIncludeZeroDistance
    found = {}
    for rule in WIDE_RULES:
        metal = shapes(layout, cell, rule.number)
        if metal.is_empty():
            continue

        # the narrow rest of each line is checked separately because a line's own outline would shield
        # its neighbours from a check against the whole layer
        half = round(rule.width / 2 / unit)
        wide = metal.sized(-half).sized(half) & metal
        narrow = metal - wide
        space = round(rule.space / unit)
        run = round(rule.run / unit) + 1
        pairs = list(wide.space_check(space, False, kdb.Metrics.Euclidian, None, run, None,
                                      zero_distance_mode=exclude_zero).each())
        pairs += wide.separation_check(narrow, space, False, kdb.Metrics.Euclidian, None, run, None,
                                       zero_distance_mode=exclude_zero).each()

        for pair in pairs:
            key = (rule.layer, frozenset((str(pair.first), str(pair.second))))
            if key in found and found[key].limit >= rule.space:
                continue
            center = pair.bbox().center()
            found[key] = Violation(rule.layer, center.x * unit, center.y * unit, pair.distance() * unit, rule.space)

    return sorted(found.values(), key=lambda violation: (violation.value, violation.layer, violation.x, violation.y))


def count(name, violations):
    return f"{name}: {len(violations)} violation{'' if len(violations) == 1 else 's'}"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="rules", description="Check LU.b and the wide-line spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the GDS has several")
    parser.add_argument("--rule", action="append", choices=["LU.b", "spacing"],
                        help="check only this rule (repeatable), both by default")
    options = parser.parse_args(arguments)
    chosen = options.rule or ["LU.b", "spacing"]

    try:
        layout, cell = load(options.gds, options.top)
        tie_gaps = lu_b(layout, cell) if "LU.b" in chosen else None
        spaces = wide_spacing(layout, cell) if "spacing" in chosen else None
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    if tie_gaps is not None:
        print(count("LU.b", tie_gaps))
        for gap in tie_gaps:
            measured = "no substrate tie" if math.isinf(gap.value) else f"{gap.value:.3f} um from a substrate tie"
            print(f"  LU.b violated: N+ at ({gap.x:.3f}, {gap.y:.3f}) um: {measured}, limit {gap.limit:g} um")

    if spaces is not None:
        print(count("wide metal spacing", spaces))
        for space in spaces:
            print(f"  {space.layer} at ({space.x:.3f}, {space.y:.3f}) um: space {space.value:.3f} um, "
                  f"limit {space.limit:g} um")

    return 0 if not tie_gaps and not spaces else 1


if __name__ == "__main__":
    sys.exit(main())
