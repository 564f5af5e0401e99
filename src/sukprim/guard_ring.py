"""Guard ring: a closed ring of ptap (substrate) or of ntap inside NWell, contacted all round on Metal1."""

import klayout.db as db

from . import draw, pdk
from .draw import rule

KINDS = {"p": "VSS", "n": "VDD"}
CLEARANCE = 1000          # from the devices and rails to the ring's inner edge


def default_width():
    return draw.nm(pdk.si_um(pdk.device_limits()["ptap1_minLW"]))


def minimum_width():
    """Narrowest ring that takes one contact with the side margins used below."""
    return rule("Cnt_a") + 2 * rule("Cnt_b")


def check(kind, width):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {sorted(KINDS)}, got {kind!r}")
    if width < minimum_width():
        raise ValueError(f"width_um must be at least {minimum_width() / 1000:g} um, got {width / 1000:g} um")


def ring_width(kind, width_um):
    """Validated ring width in nm; None gives the kit's smallest tap width."""
    width = default_width() if width_um is None else draw.length("width_um", width_um)
    check(kind, width)
    return width


def guard_ring(cell, inner, kind="p", width_um=None, net=None):
    """Draw the ring around inner (db.Box in database units of 1 nm) into cell and label it on Metal1;
    returns the outer box.

    A p ring is ptap tied to VSS. An n ring is ntap with NWell over the ring and everything inside it,
    tied to VDD, so PMOS devices inside share its well. Both are plain shapes, because the kit's
    ntap1 PCell puts nBuLay under itself.
    """
    width = ring_width(kind, width_um)
    net = net or KINDS[kind]
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    layout = cell.layout()
    cell.shapes(pdk.layer(layout, "Activ")).insert(ring)
    cell.shapes(pdk.layer(layout, "Metal1")).insert(ring)

    if kind == "p":
        cell.shapes(pdk.layer(layout, "pSD")).insert(ring.sized(rule("pSD_c1")))
    else:
        well = outer.enlarged(rule("NW_e"), rule("NW_e"))
        cell.shapes(pdk.layer(layout, "NWell")).insert(well)

    # contacts: full rows on the top and bottom sides, sides kept clear of them by one space
    space = rule("Cnt_b")
    for strip in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                  db.Box(outer.left, inner.top, outer.right, outer.top)):
        draw.cut_array(cell, "Cont", strip, margin_x=rule("Cnt_c"), margin_y=rule("Cnt_c"))
    for strip in (db.Box(outer.left, inner.bottom, inner.left, inner.top),
                  db.Box(inner.right, inner.bottom, outer.right, inner.top)):
        draw.cut_array(cell, "Cont", strip, margin_x=rule("Cnt_c"), margin_y=space)

    # a square pin mid-way along the lower side, its edges on the kit's 5 nm grid whatever the width
    left, right = draw.span(inner.left, inner.right, width)
    label = db.Box(left, outer.bottom, right, inner.bottom)
    draw.port(cell, "Metal1", net, label)
    return outer


def enclose_rows(cell, rows, boxes, kind, width_um=None):
    """Ring round rows of (tag, mos.Unit) and the extra boxes (rails), with the dummy at each end of
    every row on one Metal1 plate over its gate bar and strips, joined to the ring at the side;
    returns the ring's inner box."""
    body = db.Box()
    for row in rows:
        for _, unit in row:
            body += unit.box
    for box in boxes:
        body += box
    inner = body.enlarged(CLEARANCE, CLEARANCE)
    for row in rows:
        for side, (_, unit) in ((-1, row[0]), (1, row[-1])):
            plate = unit.gate + unit.strips[0] + unit.strips[-1]
            draw.rect(cell, "Metal1", plate.left, plate.bottom, plate.right, plate.top)
            if side < 0:
                draw.rect(cell, "Metal1", inner.left, plate.bottom, plate.left, plate.top)
            else:
                draw.rect(cell, "Metal1", plate.right, plate.bottom, inner.right, plate.top)
    guard_ring(cell, inner, kind, width_um)
    return inner
