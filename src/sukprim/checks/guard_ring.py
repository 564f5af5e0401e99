"""Guard ring check: every device of a cell lies in a closed ring of tap of the right kind (ptap on the substrate
for NMOS, npn and poly resistors, ntap inside NWell for PMOS), and every such ring is contacted along its whole length
and tied to its supply label."""

import functools

import klayout.db as db

from . import CheckError, Result, farthest, first_point, layer_index, region, run, um, where

CONTACT_REACH = 1000      # nm from any point of the ring to its nearest contact
SUPPLY = {"p": "VSS", "n": "VDD"}
TAP_NAMES = {"p": "ptap", "n": "ntap in NWell"}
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


def rings(tap):
    """Tap polygons with exactly one opening, each with its opening, tightest first. A tap polygon with
    several openings, such as the substrate mesh between npn units, is no ring."""
    found = [(polygon, db.Polygon(list(polygon.each_point_hole(0))))
             for polygon in tap.each() if polygon.holes() == 1]
    return sorted(found, key=lambda ring: ring[1].area())


def holders(inside, candidates):
    """Each ring that holds device areas of inside, with the areas whose tightest ring it is, and the
    areas that lie in no ring."""
    held = []
    loose = inside
    for ring, opening in candidates:
        mine = loose.inside(db.Region(opening))
        if not mine.is_empty():
            held.append((ring, mine))
            loose = loose.not_inside(db.Region(opening))
    return held, loose


def net_names(layout, cell):
    """Function that names the Metal1 nets at a list of points, from the labels on the metal stack."""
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

    def names(points):
        found = set()
        for point in points:
            net = l2n.probe_net(layers["Metal1"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
            found.add(net.name if net is not None and net.name else None)
        return found

    return names


def judge(ring, kind, contacts, supply_nets):
    """Contact reach and supply net of one ring, as (ok, lines)."""
    ring_region = db.Region(ring)
    tap_name = TAP_NAMES[kind]

    # contacts along the ring
    cuts = contacts & ring_region
    if cuts.is_empty():
        return False, [f"{tap_name} ring has no contact"]
    distance, point = farthest(ring_region, cuts, 100 * CONTACT_REACH, points=16)
    verdict = "at most" if distance <= CONTACT_REACH else "more than the limit of"
    lines = [f"farthest point of the ring from a contact: {um(distance)} at {where(point)} "
             f"({verdict} {um(CONTACT_REACH)})"]
    ok = distance <= CONTACT_REACH

    # supply label on the ring's metal
    names = supply_nets()([polygon.bbox().center() for polygon in cuts.each()])
    if names != {SUPPLY[kind]}:
        shown = ", ".join(sorted(name or "an unlabelled net" for name in names))
        return False, lines + [f"ring contacts land on {shown}; all must be on {SUPPLY[kind]}"]
    return ok, lines + [f"ring tied to {SUPPLY[kind]}"]


def check(layout, cell):
    contacts = region(layout, cell, "Cont")
    region(layout, cell, "Metal1")
    everything = devices(layout, cell)
    well = region(layout, cell, "NWell", required=False)
    groups = {"n": everything & well, "p": everything - well}
    tap = taps(layout, cell)
    supply_nets = functools.cache(lambda: net_names(layout, cell))
    result = Result(True)
    for kind, inside in groups.items():
        if inside.is_empty():
            continue
        tap_name = TAP_NAMES[kind]
        side = "outside" if kind == "p" else "inside"
        total = inside.count()
        count = f"{total} device area{'s' if total != 1 else ''}"
        held, loose = holders(inside, rings(tap[kind]))

        # devices in no ring
        if not loose.is_empty():
            result.ok = False
            share = "the" if loose.count() == total else f"{loose.count()} of the"
            result.lines.append(f"no closed {tap_name} ring encloses {share} {count} {side} NWell, "
                                f"first at {where(first_point(loose))}")

        # every ring that holds a device
        for ring, mine in held:
            size = f"{um(ring.bbox().width())} by {um(ring.bbox().height())}"
            if mine.count() == total:
                result.lines.append(f"{tap_name} ring {size} encloses all {count} {side} NWell")
            else:
                result.lines.append(f"{tap_name} ring at {where(ring.bbox().p1)}, {size}, encloses "
                                    f"{mine.count()} of the {count} {side} NWell")
            ok, lines = judge(ring, kind, contacts, supply_nets)
            result.ok = result.ok and ok
            result.lines += lines
    return result


if __name__ == "__main__":
    run("guard_ring", check)
