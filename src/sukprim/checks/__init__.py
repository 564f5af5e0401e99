"""Own layout checks for what the kit's DRC and signoff's LVS do not judge. Each module checks one rule on
built GDS files and has a command line: python -m sukprim.checks.NAME FILE.gds [...] [--cell NAME]."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import pdk

PASS, VIOLATION, CANNOT_RUN = 0, 1, 2
CIRCLE_POINTS = 128        # sides of the polygon that stands in for a circle in distance measurements


class CheckError(RuntimeError):
    """The check can't run on its input, which is a failure and never a pass."""


@dataclass
class Result:
    ok: bool
    lines: list = field(default_factory=list)


def load(path, cell_name=None):
    """Layout and top cell of a GDS file; cell_name picks a cell, which must be in the file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from error
    if abs(layout.dbu - pdk.DBU_UM) > 1e-9:
        raise CheckError(f"{path}: database unit {layout.dbu:g} um, the checks measure in {pdk.DBU_UM:g} um")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise CheckError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def layer_index(layout, name):
    number, datatype = pdk.layers()[name]
    return layout.find_layer(number, datatype)


def region(layout, cell, name, required=True):
    """Merged shapes of layer name under cell; a required layer that the cell doesn't hold is an error."""
    index = layer_index(layout, name)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if required and shapes.is_empty():
        raise CheckError(f"cell {cell.name} has no shapes on layer {name}")
    return shapes.merged()


def texts(layout, cell, name):
    """Labels on a text layer under cell, as (string, db.Point)."""
    index = layer_index(layout, name)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.trans.disp.to_p()))
        iterator.next()
    return found


def circle(radius, points=CIRCLE_POINTS):
    """Polygon inscribed in a circle of radius (dbu), with vertices on both axes (points a multiple of 4),
    so that reach along an axis is exact and reach in any other direction reads short, never long."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def reach(sources, radius, points=CIRCLE_POINTS):
    """Everything within radius (dbu) of sources. A box takes one Minkowski sum with the circle, and any
    other polygon has the circle swept along each edge, which is far faster than one Minkowski sum of a
    large concave region."""
    if radius <= 0:
        return sources.dup()
    disc = circle(radius, points)
    swept = []
    for polygon in sources.each():
        if polygon.is_box():
            swept.append(polygon.minkowski_sum(disc, False))
        else:
            swept += [disc.minkowski_sum(edge, False) for edge in polygon.each_edge()]
    return (db.Region(swept) + sources).merged()


def farthest(targets, sources, ceiling, points=CIRCLE_POINTS):
    """Smallest distance d (dbu) such that every part of targets lies within d of sources, and a point
    of targets at that distance. With a circle of fewer points the figure comes faster and reads up to
    1 / cos(pi / points) long off the axes, never short. Raises CheckError when a part lies beyond
    ceiling (dbu)."""
    if sources.is_empty():
        raise CheckError("nothing to measure from")
    if targets.is_empty():
        raise CheckError("nothing to measure")
    if (targets - sources).is_empty():
        return 0, first_point(targets)
    low, high = 0, 1000
    while not (targets - reach(sources, high, points)).is_empty():
        if high > ceiling:
            left = targets - reach(sources, high, points)
            raise CheckError(f"parts at {where(first_point(left))} lie more than {ceiling / 1000:g} um away")
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - reach(sources, middle, points)).is_empty():
            high = middle
        else:
            low = middle
    return high, first_point(targets - reach(sources, low, points))


def first_point(shapes):
    """Centre of the first polygon of shapes, a point that lies on them for small pieces."""
    return next(iter(shapes.each())).bbox().center()


def um(value):
    return f"{value / 1000:.3f} um"


def where(point):
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f})"


def main(name, check, argv=None):
    """Command line of one check: runs check(layout, cell) on every file, prints its lines and returns
    0 when all pass, 1 on a violation and 2 when a file can't be checked."""
    parser = argparse.ArgumentParser(prog=f"python -m sukprim.checks.{name}")
    parser.add_argument("layouts", nargs="+", help="GDS files")
    parser.add_argument("--cell", help="cell to check, when it isn't the file's only top cell")
    arguments = parser.parse_args(argv)
    status = PASS
    for path in arguments.layouts:
        try:
            layout, cell = load(path, arguments.cell)
            result = check(layout, cell)
        except (CheckError, pdk.KitError) as error:
            print(f"{name}: CANNOT RUN {error}")
            status = max(status, CANNOT_RUN)
            continue
        verdict = "PASS" if result.ok else "FAIL"
        print(f"{name}: {verdict} {cell.name}")
        for line in result.lines:
            print(f"    {line}")
        if not result.ok:
            status = max(status, VIOLATION)
    return status


def run(name, check):
    sys.exit(main(name, check))
