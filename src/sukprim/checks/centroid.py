"""Common centroid: the matched groups of an array share one centroid, within one grid step.

The devices come from their markers and each device's group from the nets on its terminals, traced
through the conductor stack and named by the port labels, so the check needs nothing from the
generator that drew the array. Devices joined by a net without a label form a series chain, which
is grouped by the labelled nets of the whole chain. The cell under check is taken as one array.
"""

import itertools
import math
from dataclasses import dataclass
from fractions import Fraction

from . import CheckError, Result, devices, run
from .. import draw

TOLERANCE = draw.GRID     # nm
SUPPLIES = {"VSS", "VDD"}

KINDS = (devices.MOS, devices.NPN, devices.MIM)


@dataclass
class Group:
    name: str
    devices: int = 0
    area2: int = 0        # twice the marker area, dbu2
    moment_x: int = 0     # six times the first moments, dbu3
    moment_y: int = 0

    def centroid(self):
        return Fraction(self.moment_x, 3 * self.area2), Fraction(self.moment_y, 3 * self.area2)


def contour_moments(points):
    """Twice the area and six times the first moments of a closed contour, always positive in area."""
    points = list(points)
    area2 = moment_x = moment_y = 0
    for a, b in zip(points, points[1:] + points[:1]):
        cross = a.x * b.y - b.x * a.y
        area2 += cross
        moment_x += (a.x + b.x) * cross
        moment_y += (a.y + b.y) * cross
    sign = -1 if area2 < 0 else 1
    return sign * area2, sign * moment_x, sign * moment_y


def moments(polygon):
    area2, moment_x, moment_y = contour_moments(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        hole_area2, hole_x, hole_y = contour_moments(polygon.each_point_hole(hole))
        area2, moment_x, moment_y = area2 - hole_area2, moment_x - hole_x, moment_y - hole_y
    return area2, moment_x, moment_y


def chains(found):
    """Devices of one kind that share a net without a label, as lists of indices into found. A PCell
    whose inner strips are left unwired is a series chain of fingers, and the chain is one device of
    its group."""
    parent = list(range(len(found)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # a labelled net's identity is its name, and only the other nets join devices
    first = {}
    for index, (kind, names, _) in enumerate(found):
        for identity in names:
            if isinstance(identity, str):
                continue
            other = first.setdefault((kind, identity), index)
            parent[root(index)] = root(other)
    joined = {}
    for index in range(len(found)):
        joined.setdefault(root(index), []).append(index)
    return list(joined.values())


def groups_of(layout, cell):
    """Matched groups sorted by name, with the devices that sit only on supply nets left out. A series
    chain is grouped by the labelled nets at its ends and gate, and an unlabelled device by its own nets."""
    markers = devices.markers(layout, cell, KINDS)
    nets = devices.Nets(layout, cell, KINDS)
    conductors = devices.terminal_conductors(layout, cell, markers, KINDS)
    found = [(kind.name, devices.terminal_nets(kind, device, conductors, nets), moments(device))
             for kind in KINDS for device in markers[kind.name].each()]

    groups = {}
    for chain in chains(found):
        kind = found[chain[0]][0]
        names = {identity: name for index in chain for identity, name in found[index][1].items()}
        labelled = {identity: name for identity, name in names.items() if isinstance(identity, str)}
        names = labelled or names
        if all(name.upper() in SUPPLIES for name in names.values()):
            continue
        key = (kind, frozenset(names))
        if key not in groups:
            groups[key] = Group(f"{kind} {'+'.join(sorted(names.values()))}")
        group = groups[key]
        for index in chain:
            area2, moment_x, moment_y = found[index][2]
            group.devices += 1
            group.area2 += area2
            group.moment_x += moment_x
            group.moment_y += moment_y
    return sorted(groups.values(), key=lambda group: group.name)


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def position(nm_per_dbu, centroid):
    x, y = (float(value * nm_per_dbu) / 1000 for value in centroid)
    return f"({x:.4f}, {y:.4f})"


def check(layout, cell):
    groups = groups_of(layout, cell)
    if len(groups) < 2:
        found = groups[0].name if groups else "none"
        raise CheckError(f"cell {cell.name} has {counted(len(groups), 'matched group')} ({found}); "
                         "a common centroid needs two")

    # distances in exact fractions of a dbu, so that a pair one grid step apart passes
    nm_per_dbu = Fraction(str(layout.dbu)) * 1000
    worst = None
    for first, second in itertools.combinations(groups, 2):
        (x1, y1), (x2, y2) = first.centroid(), second.centroid()
        square = ((x1 - x2) ** 2 + (y1 - y2) ** 2) * nm_per_dbu ** 2
        if worst is None or square > worst[0]:
            worst = (square, first, second)
    square, first, second = worst

    lines = [f"{group.name}: {counted(group.devices, 'device')}, centroid {position(nm_per_dbu, group.centroid())}"
             for group in groups]
    lines.append(f"worst {math.sqrt(square):.2f} nm (limit {TOLERANCE} nm) between {first.name} at "
                 f"{position(nm_per_dbu, first.centroid())} and {second.name} at "
                 f"{position(nm_per_dbu, second.centroid())}")
    return Result(ok=square <= TOLERANCE ** 2, lines=lines)


if __name__ == "__main__":
    run("centroid", check)
