"""One sg13_lv MOS unit: the kit's nmos or pmos PCell plus a contacted poly bar that joins its gates."""

from dataclasses import dataclass

import klayout.db as db

from . import draw, pdk
from .draw import rule

DEVICES = ("nmos", "pmos")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass
class Unit:
    strips: list          # Metal1 source/drain strips, left to right (db.Box)
    gate: db.Box          # Metal1 over the gate contacts
    active: db.Box
    box: db.Box           # everything drawn, wells and implants aside
    implant: db.Box       # the PCell's pSD, empty for nmos


def limits(device):
    table = pdk.device_limits()
    return {
        "w_min": draw.nm(pdk.si_um(table[f"{device}_minW"])),
        "w_max": draw.nm(pdk.si_um(table[f"{device}_maxW"])),
        "l_min": draw.nm(pdk.si_um(table[f"{device}_minL"])),
        "l_max": draw.nm(pdk.si_um(table[f"{device}_maxL"])),
        "fingers_max": int(table[f"{device}_maxNG"]),
    }


def check(device, w, l, fingers):
    """Refuse sizes that the PCell can't draw as a working device; w and l in nm, w is the total of all fingers.
    Parameter names in the messages are those of mirror_cc and the other generators (w_um, l_um)."""
    if device not in DEVICES:
        raise ValueError(f"device must be one of {DEVICES}, got {device!r}")
    bound = limits(device)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or not 1 <= fingers <= bound["fingers_max"]:
        raise ValueError(f"fingers must be an integer from 1 to {bound['fingers_max']}, got {fingers!r}")
    if not bound["l_min"] <= l <= bound["l_max"]:
        raise ValueError(f"l_um must be from {bound['l_min'] / 1000:g} to {bound['l_max'] / 1000:g} um, got {l / 1000:g} um")
    if l % draw.GRID:
        raise ValueError(f"l_um must be on the {draw.GRID} nm grid, got {l / 1000:g} um")
    if w % (draw.GRID * fingers):
        raise ValueError(f"w_um must split into fingers on the {draw.GRID} nm grid, got w_um = {w / 1000:g} "
                         f"over {fingers} fingers")
    finger = w // fingers
    if not bound["w_min"] <= finger <= bound["w_max"]:
        raise ValueError(f"w_um per finger must be from {bound['w_min'] / 1000:g} to {bound['w_max'] / 1000:g} um, "
                         f"got {finger / 1000:g} um")
    # the PCell drops the source and drain contacts of such fingers without a word
    if finger < 300 and finger % 10:
        raise ValueError(f"w_um per finger must be a multiple of 10 nm below 0.3 um, got {finger / 1000:g} um")


def unit(cell, device, w, l, fingers, x, y, flip=False):
    """Place one unit with its Activ's lower left corner at (x, y); flip mirrors it about its own Activ
    so that the gate bar sits above instead of below."""
    check(device, w, l, fingers)
    layout = cell.layout()
    variant = pdk.pcell(layout, device, w=pdk.um(w / 1000), l=pdk.um(l / 1000), ng=fingers)
    finger = w // fingers
    trans = db.Trans(x, y) if not flip else db.Trans(db.Trans.M0, x, y + finger)
    cell.insert(db.CellInstArray(variant.cell_index(), trans))

    # geometry in the PCell's own frame, with the gate bar below; trans takes it into place
    metal = pdk.layer(layout, "Metal1")
    strips = sorted({shape.box for shape in variant.each_shape(metal) if shape.is_box()}, key=lambda box: box.left)
    gates = variant.bbox_per_layer(pdk.layer(layout, "GatPoly"))

    # poly bar past the gate ends, with a row of contacts and Metal1 over it. Narrow fingers get
    # source and drain strips that overhang Activ, so the bar's Metal1 keeps M1.b from the strips
    # and not only from Activ.
    size, enclosure, endcap = rule("Cnt_a"), rule("Cnt_d"), rule("M1_c1")
    bar_width = max(gates.width(), size + 2 * enclosure)
    left, right = draw.span(gates.left, gates.right, bar_width)
    metal_top = min(gates.bottom - (enclosure - endcap), min(strip.bottom for strip in strips) - rule("M1_b"))
    cut_top = metal_top - endcap
    bar = trans * db.Box(left, cut_top - size - enclosure, right, gates.bottom)
    cuts = trans * db.Box(left, cut_top - size - enclosure, right, cut_top + enclosure)
    draw.rect(cell, "GatPoly", bar.left, bar.bottom, bar.right, bar.top)
    draw.cut_array(cell, "Cont", cuts, margin_x=enclosure, margin_y=enclosure)
    inset = enclosure - endcap
    gate = cuts.enlarged(-inset, -inset)
    draw.rect(cell, "Metal1", gate.left, gate.bottom, gate.right, gate.top)

    strips = [trans * strip for strip in strips]
    gates = trans * gates
    active = trans * variant.bbox_per_layer(pdk.layer(layout, "Activ"))
    implant = trans * variant.bbox_per_layer(pdk.layer(layout, "pSD"))
    box = active + gates + bar
    for strip in strips:
        box += strip
    return Unit(strips=strips, gate=gate, active=active, box=box, implant=implant)


def check_stack(stack, fingers):
    if not isinstance(stack, int) or isinstance(stack, bool) or stack < 1:
        raise ValueError(f"stack must be an integer of at least 1, got {stack!r}")
    if fingers % stack:
        raise ValueError(f"stack must divide fingers into whole chains, got stack = {stack} "
                         f"for {fingers} fingers")


def strip_net(index, stack, source, drain):
    """Net of strip index when a unit's fingers are joined in series chains of stack fingers: source and
    drain take turns every stack strips, and the strips between them are a chain's inner nodes (None)."""
    position = index % (2 * stack)
    if position == 0:
        return source
    if position == stack:
        return drain
    return None


def pad_inner_strip(cell, strip):
    """Lengthen a chain's inner strip on Metal1 to the minimum area; a short finger's strip is under it."""
    height = -(-round(float(pdk.rules()["M1_d"]) * 1e6) // strip.width())
    if strip.height() < height:
        draw.rect(cell, "Metal1", strip.left, strip.bottom, strip.right, strip.bottom + draw.snap_up(height))


def strips_to_rails(cell, rows, rails, drains, stack=1):
    """Run the source and drain strips of every active unit in rows of (tag, Unit) on Metal1 to the rail
    of their net at height rails[(row, net)], with a via there; drains maps a tag to its drain net, and
    strip_net picks the strips. A chain's inner strips stay unwired. Returns the x of every via, per rail."""
    reach = {key: [] for key in rails}
    for row_index, row in enumerate(rows):
        for tag, unit in row:
            if tag == "D":
                continue
            for k, strip in enumerate(unit.strips):
                net = strip_net(k, stack, "S", drains[tag])
                if net is None:
                    pad_inner_strip(cell, strip)
                    continue
                middle, y = draw.centre(strip), rails[(row_index, net)]
                draw.rect(cell, "Metal1", strip.left, middle.y, strip.right, y)
                draw.via(cell, "Via1", middle.x, y)
                reach[(row_index, net)].append(middle.x)
    return reach
