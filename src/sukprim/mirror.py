"""Common-centroid current mirror: reference (A) and output (B) units interleaved about one centre,
a dummy at each row end, and a guard ring of the kind that the device needs."""

import klayout.db as db

from . import draw, guard_ring, mos
from .draw import rule

UNIT_SPACE = 800          # Activ to Activ between units; leaves room for a via stack column
RAIL_WIDTH = 400
RAIL_SPACE = 300
RAIL_OFFSET = 500         # strip end to the centre of the first rail
RAIL_OVERHANG = 200


def interleave(first, second):
    """first 'A' and second 'B' spread as evenly as possible, starting with the larger group."""
    if first >= second:
        major, minor, major_tag, minor_tag = first, second, "A", "B"
    else:
        major, minor, major_tag, minor_tag = second, first, "B", "A"
    total = major + minor
    out = []
    placed = 0
    for i in range(total):
        # Bresenham: the minor group gets slot i when its running share crosses the next integer
        if minor and (i + 1) * minor // total > placed:
            out.append(minor_tag)
            placed += 1
        else:
            out.append(major_tag)
    return out


def check_counts(ratio, units, rows):
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise ValueError(f"ratio must be an integer of at least 1, got {ratio!r}")
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise ValueError(f"units must be an integer of at least 1, got {units!r}")
    if rows not in (1, 2):
        raise ValueError(f"rows must be 1 or 2, got {rows!r}")
    reference, output = units, ratio * units
    if rows == 1 and reference % 2 and output % 2:
        raise ValueError(f"units = {units} with ratio = {ratio} gives {reference} and {output} units, "
                         "both odd, which can't share one centre in one row; use an even units or ratio")
    if rows == 2 and (reference % 2 or output % 2):
        raise ValueError(f"units = {units} with ratio = {ratio} gives {reference} and {output} units; "
                         "two rows need an even count in each group")


def pattern(ratio, units, rows):
    """Rows of 'A' (reference) and 'B' (output), dummies excluded, each group centred on the array's centre."""
    check_counts(ratio, units, rows)
    reference, output = units, ratio * units
    if rows == 2:
        top = interleave(reference // 2, output // 2)
        return [top, top[::-1]]
    half = interleave(reference // 2, output // 2)
    middle = ["A"] if reference % 2 else ["B"] if output % 2 else []
    return [half[::-1] + middle + half]


def mirror_cc(cell, device="nmos", w_um=2.0, l_um=1.0, fingers=2, ratio=1, units=4, rows=1, ring_width_um=None):
    """Draw the mirror into cell. Each unit is one device of w_um (all fingers) by l_um; the reference
    has units of them and the output ratio * units. Ports REF (diode), OUT, S and the ring (VSS for
    nmos, VDD for pmos). Dummies have gate, source and drain on the ring."""
    w = draw.length("w_um", w_um)
    l = draw.length("l_um", l_um)
    mos.check(device, w, l, fingers)
    rows_of = pattern(ratio, units, rows)
    ring_kind = "p" if device == "nmos" else "n"
    guard_ring.ring_width(ring_kind, ring_width_um)
    finger = w // fingers
    nets = {"A": "REF", "B": "OUT"}

    # units; row 1 is flipped under row 0 so that both gate bars fall on one band
    grid = []
    band = None
    for row_index, row in enumerate(rows_of):
        flip = row_index == 1
        y = 0 if not flip else band.bottom + band.top - finger
        x = 0
        placed = []
        for tag in ["D"] + row + ["D"]:
            unit = mos.unit(cell, device, w, l, fingers, x, y, flip=flip)
            band = band or unit.gate
            placed.append((tag, unit))
            x = unit.active.right + UNIT_SPACE
        grid.append(placed)

    # pSD of the two rows would leave a notch between them (pSD.b), so each column gets one piece
    if rows == 2 and device == "pmos":
        for (_, upper), (_, lower) in zip(*grid):
            joined = upper.implant + lower.implant
            draw.rect(cell, "pSD", joined.left, joined.bottom, joined.right, joined.top)

    # rail heights: above row 0 and below row 1, in the order S, REF, OUT away from the row
    strip_top = max(strip.top for _, unit in grid[0] for strip in unit.strips)
    rails = {}
    for index, net in enumerate(("S", "REF", "OUT")):
        offset = RAIL_OFFSET + index * (RAIL_WIDTH + RAIL_SPACE)
        rails[(0, net)] = strip_top + offset
        if rows == 2:
            strip_bottom = min(strip.bottom for _, unit in grid[1] for strip in unit.strips)
            rails[(1, net)] = strip_bottom - offset

    # strips up (row 0) or down (row 1) to their rail, with a via
    reach = mos.strips_to_rails(cell, grid, rails, nets)

    # gate band across the active units
    actives = [unit for tag, unit in grid[0] if tag != "D"]
    gate_left = actives[0].gate.left
    gate_right = actives[-1].gate.right

    # columns between the rows' rails, in the gaps next to the dummies and at the centre;
    # the REF column also drops onto the gate band, which makes the reference a diode
    gaps = [(grid[0][i][1].active.right + grid[0][i + 1][1].active.left) // 2 for i in range(len(grid[0]) - 1)]
    columns = {"REF": gaps[0], "OUT": gaps[-1], "S": gaps[len(gaps) // 2]}
    column_width = 2 * rule("Mn_a")
    for net, x in columns.items():
        ends = [rails[(row_index, net)] for row_index in range(rows)]
        if net == "REF":
            ends.append(band.center().y)
            draw.via_stack(cell, x, band.center().y, 1, 3)
            gate_left = min(gate_left, x)
        if len(ends) < 2:
            continue
        for row_index in range(rows):
            draw.via(cell, "Via2", x, rails[(row_index, net)])
            reach[(row_index, net)].append(x)
        draw.rect(cell, "Metal3", x - column_width // 2, min(ends), x + column_width // 2, max(ends))
    draw.rect(cell, "Metal1", gate_left, band.bottom, gate_right, band.top)

    # rails
    half = RAIL_WIDTH // 2
    rail_boxes = {}
    for (row_index, net), y in rails.items():
        xs = reach[(row_index, net)]
        rail_boxes[(row_index, net)] = draw.rect(cell, "Metal2", min(xs) - RAIL_OVERHANG, y - half,
                                                 max(xs) + RAIL_OVERHANG, y + half)

    # dummies tied to the ring
    guard_ring.enclose_rows(cell, grid, rail_boxes.values(), ring_kind, ring_width_um)

    # ports on the rails of row 0
    for net in ("S", "REF", "OUT"):
        box = rail_boxes[(0, net)]
        label = db.Box(box.center().x - half, box.bottom, box.center().x + half, box.top)
        draw.port(cell, "Metal2", net, label)
    return rows_of
