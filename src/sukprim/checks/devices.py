"""Devices of a cell found from their markers, and the nets on their terminals, traced through the
conductor stack and named by the port labels. Each check names the kinds it judges, and only those
kinds are cut out of the conductors."""

from dataclasses import dataclass

import klayout.db as db

from . import CheckError, layer_index, region, where
from .. import draw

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


MOS = Kind("MOS", ("GatPoly", "Activ"), (("GatPoly", "over"), ("Activ", "beside")), cuts=("Activ",))
NPN = Kind("npn", ("EmWind",), (("Metal1", "over"),))
MIM = Kind("MIM", ("MIM",), (("TopMetal1", "over"),))
# The kit's rppd has no GatPoly under PolyRes, only a contacted head at each end. Poly drawn under the
# marker is cut all the same, so that it can't join the heads into one net.
RPPD = Kind("rppd", ("PolyRes",), (("GatPoly", "beside"),), cuts=("GatPoly",))


def inner_point(polygon):
    """A point strictly inside polygon, or None for a sliver too thin to hold one on the dbu grid."""
    for part in polygon.decompose_convex():
        points = list(part.each_point())
        point = db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))
        if part.inside(point) and not any(edge.contains(point) for edge in part.each_edge()):
            return point
    return None


class Nets:
    """LayoutToNetlist through the conductor stack, with the markers of kinds cut out of the conductors
    that those kinds name."""

    def __init__(self, layout, cell, kinds):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        # A sub-cell with no net out of it is left out of the netlist by default, and the nets of all
        # its instances then probe as one; kept in, every instance has a subcircuit of its own.
        self.l2n.include_floating_subcircuits = True
        layers = {}
        names = {name for pair in CONNECTIONS for name in pair} | {name for kind in kinds for name in kind.marker}
        for name in sorted(names):
            index = layer_index(layout, name)
            layers[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)
        self.conductors = {name: layers[name] for pair in CONNECTIONS for name in pair}
        for kind in kinds:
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


def markers(layout, cell, kinds):
    """Merged markers of every kind under cell, by kind name; a cell with none of them can't be checked."""
    found = {}
    for kind in kinds:
        shapes = region(layout, cell, kind.marker[0], required=False)
        for name in kind.marker[1:]:
            shapes &= region(layout, cell, name, required=False)
        found[kind.name] = shapes
    if all(shapes.is_empty() for shapes in found.values()):
        names = ", ".join(" over ".join(kind.marker) for kind in kinds)
        raise CheckError(f"cell {cell.name} has no device markers ({names})")
    return found


def flat_conductor(layout, cell, name, found, kinds):
    shapes = region(layout, cell, name, required=False)
    for kind in kinds:
        if name in kind.cuts:
            shapes -= found[kind.name]
    return shapes


def terminal_conductors(layout, cell, found, kinds):
    """Flat terminal conductors of kinds by name, with the markers in found cut out as in Nets."""
    return {conductor: flat_conductor(layout, cell, conductor, found, kinds)
            for kind in kinds for conductor, _ in kind.terminals}


def terminal_pieces(kind, device, conductors):
    """Pieces of each terminal conductor over or beside device, as (conductor, side, db.Region)."""
    pieces = []
    for conductor, side in kind.terminals:
        reach = db.Region(device) if side == "over" else db.Region(device).sized(draw.GRID)
        pieces.append((conductor, side, conductors[conductor] & reach))
    return pieces


def terminal_nets(kind, device, conductors, nets):
    """Net identities of the device's terminals, each with its name."""
    found = {}
    for conductor, side, pieces in terminal_pieces(kind, device, conductors):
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
