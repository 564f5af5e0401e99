"""Guard ring check: every device of a cell is enclosed by one closed ring of tap of the right kind
(ptap on the substrate for NMOS, npn and poly resistors, ntap inside NWell for PMOS), contacted along its whole length
and tied to its supply label."""

import klayout.db as db

from . import CheckError, Result, farthest, layer_index, region, run, um, where

CONTACT_REACH = 1000      # nm from any point of the ring to its nearest contact
SUPPLY = {"p": "VSS", "n": "VDD"}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]


def devices(layout, cell):
    """Channels of MOS devices, emitter windows of npn devices and bodies of poly resistors."""
    activ = region(layout, cell, "Activ", required=False)
    found = (region(layout, cell, "GatPoly", required=False) & activ) + region(layout, cell, "EmWind", required=False)
    found += region(layout, cell, "PolyRes", required=False)
    if found.is_empty():
        raise CheckError(f"cell {cell.name} has no MOS channel, npn emitter or resistor body to enclose")
    return found.merged()


def taps(layout, cell):
    activ = region(layout, cell, "Activ", required=False)
    well = region(layout, cell, "NWell", required=False)
    implant = region(layout, cell, "pSD", required=False)
    blocked = region(layout, cell, "nSD.block", required=False)
    return {"p": (activ & implant) - well, "n": ((activ - implant) - blocked) & well}


def enclosing_ring(tap, inside):
    """The tap polygon with an opening that holds every shape of inside, the tightest if several."""
    best = None
    for polygon in tap.each():
        for hole in range(polygon.holes()):
            opening = db.Polygon(list(polygon.each_point_hole(hole)))
            if (inside - db.Region(opening)).is_empty():
                if best is None or opening.area() < best[1].area():
                    best = (polygon, opening)
    return best


def net_names(layout, cell, points):
    """Names of the Metal1 nets at points, from the labels on the metal stack."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in STACK:
        index = layer_index(layout, name)
        if index is not None:
            layers[name] = l2n.make_layer(index, name)
    present = [name for name in STACK if name in layers]
    for lower, upper in zip(present, present[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[present[-1]])
    for name in present:
        if name.startswith(("Metal", "TopMetal")):
            index = layer_index(layout, f"{name}.text")
            if index is not None:
                label = l2n.make_text_layer(index, f"{name}_text")
                l2n.connect(layers[name], label)
    l2n.extract_netlist()
    names = set()
    for point in points:
        net = l2n.probe_net(layers["Metal1"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        names.add(net.name if net is not None and net.name else None)
    return names


def check(layout, cell):
    contacts = region(layout, cell, "Cont")
    region(layout, cell, "Metal1")
    everything = devices(layout, cell)
    well = region(layout, cell, "NWell", required=False)
    groups = {"n": everything & well, "p": everything - well}
    tap = taps(layout, cell)
    result = Result(True)
    for kind, inside in groups.items():
        if inside.is_empty():
            continue
        tap_name = "ptap" if kind == "p" else "ntap in NWell"
        count = f"{inside.count()} device area{'s' if inside.count() != 1 else ''}"
        found = enclosing_ring(tap[kind], inside)
        if found is None:
            result.ok = False
            result.lines.append(f"no closed {tap_name} ring encloses the {count} "
                                f"{'outside' if kind == 'p' else 'inside'} NWell, first at {where(inside.bbox().center())}")
            continue
        ring, _ = found
        ring_region = db.Region(ring)
        result.lines.append(f"{tap_name} ring {um(ring.bbox().width())} by {um(ring.bbox().height())} "
                            f"encloses all {count} {'outside' if kind == 'p' else 'inside'} NWell")

        # contacts along the ring
        cuts = contacts & ring_region
        if cuts.is_empty():
            result.ok = False
            result.lines.append(f"{tap_name} ring has no contact")
            continue
        distance, point = farthest(ring_region, cuts, 100 * CONTACT_REACH, points=16)
        verdict = "at most" if distance <= CONTACT_REACH else "more than the limit of"
        result.lines.append(f"farthest point of the ring from a contact: {um(distance)} at {where(point)} "
                            f"({verdict} {um(CONTACT_REACH)})")
        if distance > CONTACT_REACH:
            result.ok = False

        # supply label on the ring's metal
        names = net_names(layout, cell, [polygon.bbox().center() for polygon in cuts.each()])
        if names != {SUPPLY[kind]}:
            result.ok = False
            shown = ", ".join(sorted(name or "an unlabelled net" for name in names))
            result.lines.append(f"ring contacts land on {shown}; all must be on {SUPPLY[kind]}")
        else:
            result.lines.append(f"ring tied to {SUPPLY[kind]}")
    return result


if __name__ == "__main__":
    run("guard_ring", check)
