"""Row of single MOS devices of one kind, each with its own nets, in one guard ring: source and drain
rails above the row, gate rails below it, all on Metal2."""

from dataclasses import dataclass

import klayout.db as db

from . import draw, guard_ring, mos
from .mirror import RAIL_OFFSET, RAIL_OVERHANG, RAIL_SPACE, RAIL_WIDTH, UNIT_SPACE

RAIL_MIN = 6000


@dataclass
class Device:
    name: str
    w_um: float           # all fingers
    l_um: float           # a finger
    fingers: int
    drain: str
    gate: str
    source: str
    stack: int = 1        # fingers in series in each chain


def check(devices):
    names = [device.name for device in devices]
    if not devices or len(set(names)) != len(names):
        raise ValueError(f"devices must be a non-empty list with distinct names, got {names}")
    for device in devices:
        try:
            mos.check_stack(device.stack, device.fingers)
        except ValueError as error:
            raise ValueError(f"{device.name}: {error}") from None


def device_row(cell, kind, devices, ring_width_um=None):
    """Draw the devices (list of Device) left to right into cell; kind is nmos or pmos. Returns the
    Metal2 rails as {net: [box, ...]} and the ring's outer box."""
    check(devices)
    ring_kind = "p" if kind == "nmos" else "n"
    guard_ring.ring_width(ring_kind, ring_width_um)
    pitch = RAIL_WIDTH + RAIL_SPACE

    # units with their Activ on one baseline
    units = []
    x = 0
    for device in devices:
        w = draw.length("w_um", device.w_um)
        l = draw.length("l_um", device.l_um)
        unit = mos.unit(cell, kind, w, l, device.fingers, x, 0)
        units.append(unit)
        x = unit.active.right + UNIT_SPACE

    # one implant over the row, so that no notch is left between units
    if kind == "pmos":
        implant = db.Box()
        for unit in units:
            implant += unit.implant
        draw.rect_box(cell, "pSD", implant)

    # rail heights
    strip_nets = []
    gate_nets = []
    for device in devices:
        for net in (device.source, device.drain):
            if net not in strip_nets:
                strip_nets.append(net)
        if device.gate not in gate_nets:
            gate_nets.append(device.gate)
    strip_top = max(strip.top for unit in units for strip in unit.strips)
    gate_bottom = min(unit.gate.bottom for unit in units)
    upper = {net: strip_top + RAIL_OFFSET + index * pitch for index, net in enumerate(strip_nets)}
    lower = {net: gate_bottom - RAIL_OFFSET - index * pitch for index, net in enumerate(gate_nets)}

    # strips up to their rails, gate tabs down to theirs
    reach = {}
    for device, unit in zip(devices, units):
        for index, strip in enumerate(unit.strips):
            net = mos.strip_net(index, device.stack, device.source, device.drain)
            if net is None:
                mos.pad_inner_strip(cell, strip)
                continue
            y = upper[net]
            middle = draw.centre(strip)
            draw.rect(cell, "Metal1", strip.left, middle.y, strip.right, y)
            draw.via(cell, "Via1", middle.x, y)
            reach.setdefault(("upper", net), []).append(middle.x)
        y = lower[device.gate]
        tab = draw.centre(unit.gate)
        pad = draw.via(cell, "Via1", tab.x, y)["Metal1"]
        draw.rect(cell, "Metal1", pad.left, y, pad.right, tab.y)
        reach.setdefault(("lower", device.gate), []).append(tab.x)

    # rails as short as their taps allow, so that the start-up's nets don't run side by side, yet long
    # enough for the block's wiring to find a place to land
    row_left = min(min(xs) for xs in reach.values()) - RAIL_OVERHANG
    row_right = max(max(xs) for xs in reach.values()) + RAIL_OVERHANG
    rails = {}
    for (side, net), xs in reach.items():
        y = upper[net] if side == "upper" else lower[net]
        left, right = min(xs) - RAIL_OVERHANG, max(xs) + RAIL_OVERHANG
        left = max(row_left, draw.span(left, right, max(right - left, RAIL_MIN))[0])
        right = min(row_right, max(right, left + RAIL_MIN))
        left = min(left, max(row_left, right - RAIL_MIN))
        bottom, top = draw.span(y, y, RAIL_WIDTH)
        rails.setdefault(net, []).append(draw.rect(cell, "Metal2", left, bottom, right, top))

    body = db.Box()
    for unit in units:
        body += unit.box
    for boxes in rails.values():
        for box in boxes:
            body += box
    outer = guard_ring.guard_ring(cell, body.enlarged(guard_ring.CLEARANCE, guard_ring.CLEARANCE), ring_kind,
                                  ring_width_um)
    return rails, outer
