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

import klayout.db as db

from . import CheckError, Result, layer_index, region, run, where
from .. import draw

TOLERANCE = draw.GRID     # nm
SUPPLIES = {"VSS", "VDD"}

# conductors, each pair joined where they overlap
CONNECTIONS = [
    ("GatPoly", "Cont"), ("Activ", "Cont"), ("Cont", "Metal1"),
    ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"),
    ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"),
    ("TopMetal1", "TopVia2"), ("TopVia2", "TopMetal2"),
]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


@dataclass(frozen=True)
class Kind:
    name: str
    marker: tuple         # layers whose overlap is one device
    terminals: tuple      # (conductor, "over" the marker or "beside" it)
    cuts: tuple = ()      # conductors the marker is cut out of, so that the terminals beside it come apart


KINDS = (
    Kind("MOS", ("GatPoly", "Activ"), (("GatPoly", "over"), ("Activ", "beside")), cuts=("Activ",)),
    Kind("npn", ("EmWind",), (("Metal1", "over"),)),
    Kind("MIM", ("MIM",), (("TopMetal1", "over"),)),
)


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


def inner_point(polygon):
    """A point strictly inside polygon, or None for a sliver too thin to hold one on the dbu grid."""
    for part in polygon.decompose_convex():
        points = list(part.each_point())
        point = db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))
        if part.inside(point) and not any(edge.contains(point) for edge in part.each_edge()):
            return point
    return None


class Nets:
    """LayoutToNetlist through the conductor stack, with the markers cut out of the conductors that the
    device kinds name."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        # A sub-cell with no net out of it is left out of the netlist by default, and the nets of all
        # its instances then probe as one; kept in, every instance has a subcircuit of its own.
        self.l2n.include_floating_subcircuits = True
        layers = {}
        names = {name for pair in CONNECTIONS for name in pair} | {name for kind in KINDS for name in kind.marker}
        for name in sorted(names):
            index = layer_index(layout, name)
            layers[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)
        self.conductors = {name: layers[name] for pair in CONNECTIONS for name in pair}
        for kind in KINDS:
            marker = marker_of(kind, layers)
            for name in kind.cuts:
                self.conductors[name] = self.conductors[name] - marker
                self.l2n.register(self.conductors[name], f"{name}_without_{kind.name}")
        for conductor in self.conductors.values():
            self.l2n.connect(conductor)
        for lower, upper in CONNECTIONS:
            self.l2n.connect(self.conductors[lower], self.conductors[upper])
        for metal in LABELLED:
            index = layer_index(layout, f"{metal}.text")
            if index is not None:
                self.l2n.connect(self.conductors[metal], self.l2n.make_text_layer(index, f"{metal}_text"))
        self.l2n.extract_netlist()

    def at(self, conductor, point):
        """Identity and name of the net on conductor at point (dbu). A net of the top cell with a label
        is known by its label, so pieces labelled alike are one net; any other net by its subcircuit
        path and cluster, so an unlabelled net stays apart from every other."""
        path = []
        net = self.l2n.probe_net(self.conductors[conductor], point, path)
        if net is None:
            return None
        if net.name and not path:
            return net.name, net.name
        trail = tuple(subcircuit.id() for subcircuit in path)
        name = "/".join([subcircuit.expanded_name() for subcircuit in path] + [net.expanded_name()])
        return (trail, net.cluster_id), name


def marker_of(kind, layers):
    marker = layers[kind.marker[0]]
    for name in kind.marker[1:]:
        marker = marker & layers[name]
    return marker


def flat_conductor(layout, cell, name, markers):
    shapes = region(layout, cell, name, required=False)
    for kind in KINDS:
        if name in kind.cuts:
            shapes -= markers[kind.name]
    return shapes


def terminal_nets(kind, device, conductors, nets):
    """Net identities of the device's terminals, each with its name."""
    found = {}
    for conductor, side in kind.terminals:
        reach = db.Region(device) if side == "over" else db.Region(device).sized(draw.GRID)
        pieces = conductors[conductor] & reach
        if pieces.is_empty():
            raise CheckError(f"{kind.name} at {where(device.bbox().center())} has no {conductor} {side} it")
        for piece in pieces.each():
            point = inner_point(piece)
            net = nets.at(conductor, point) if point is not None else None
            if net is None:
                raise CheckError(f"{kind.name} at {where(device.bbox().center())}: no net found on the "
                                 f"{conductor} at {where(piece.bbox().center())}")
            identity, name = net
            found[identity] = name
    return found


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
    markers = {}
    for kind in KINDS:
        shapes = region(layout, cell, kind.marker[0], required=False)
        for name in kind.marker[1:]:
            shapes &= region(layout, cell, name, required=False)
        markers[kind.name] = shapes
    if all(shapes.is_empty() for shapes in markers.values()):
        found = ", ".join(" over ".join(kind.marker) for kind in KINDS)
        raise CheckError(f"cell {cell.name} has no device markers ({found})")

    nets = Nets(layout, cell)
    conductors = {conductor: flat_conductor(layout, cell, conductor, markers)
                  for kind in KINDS for conductor, _ in kind.terminals}
    found = [(kind.name, terminal_nets(kind, device, conductors, nets), moments(device))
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
