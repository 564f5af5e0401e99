"""Cross-coupled differential pair: devices A and B, each split into equal units, in two rows that share
one centroid, a dummy at each row end and a guard ring of the kind that the device needs.

Every row-0 unit of A is wired like a row-1 unit of B and the other way round (drain rail order and
gate rail order swap between the rows), and each row holds as many A as B units, so both devices
get the same lengths of every wire. The four gate rails run in a channel between the rows, and the
drain and source rails of the two rows are joined by Metal3 columns.
"""

import klayout.db as db

from . import draw, guard_ring, mos
from .draw import rule
from .mirror import RAIL_OFFSET, RAIL_OVERHANG, RAIL_SPACE, RAIL_WIDTH, UNIT_SPACE

DRAINS = {"A": "DA", "B": "DB"}

# drain side rails away from each row, and gate rails from row 0 down to row 1
RAILS = (("S", "DA", "DB"), ("S", "DB", "DA"))
GATE_RAILS = ("GA", "GB", "GA", "GB")
GATE_RAIL_OF = ({"A": 0, "B": 1}, {"A": 2, "B": 3})


def check_halves(halves):
    if not isinstance(halves, int) or isinstance(halves, bool) or halves < 2 or halves % 2:
        raise ValueError(f"halves must be an even integer of at least 2, got {halves!r}")


def pattern(halves):
    """Row 0 is A B B A repeated and cut to halves slots, row 1 the same with A and B exchanged;
    dummies excluded. Every column then holds one unit of each device, so the two share their
    centroid, both row ends and every moment along the rows."""
    check_halves(halves)
    row = [("A", "B", "B", "A")[i % 4] for i in range(halves)]
    return [row, [{"A": "B", "B": "A"}[tag] for tag in row]]


def place_row(cell, device, w, l, fingers, tags, y, flip):
    """(tag, mos.Unit) from left to right, with a dummy "D" at each end."""
    placed = []
    x = 0
    for tag in ["D"] + tags + ["D"]:
        unit = mos.unit(cell, device, w, l, fingers, x, y, flip=flip)
        placed.append((tag, unit))
        x = unit.active.right + UNIT_SPACE
    return placed


def rail(left, right, y):
    """Metal2 rail from left to right about the height y."""
    bottom, top = draw.span(y, y, RAIL_WIDTH)
    return db.Box(left, bottom, right, top)


def pair_cc(cell, device="nmos", w_um=2.5, l_um=1.0, fingers=1, halves=2, ring_width_um=None, stack=1):
    """Draw the pair into cell. Each unit is one device of w_um (all fingers) by l_um, and A and B have
    halves units each. Ports GA, GB, DA, DB, S and the ring (VSS for nmos, VDD for pmos). With stack
    above 1 a unit's fingers are joined in series chains of stack fingers, so a unit is fingers / stack
    such chains in parallel."""
    w = draw.length("w_um", w_um)
    l = draw.length("l_um", l_um)
    mos.check(device, w, l, fingers)
    mos.check_stack(stack, fingers)
    rows_of = pattern(halves)
    ring_kind = "p" if device == "nmos" else "n"
    try:
        guard_ring.ring_width(ring_kind, ring_width_um)
    except ValueError as error:
        raise ValueError(str(error).replace("width_um", "ring_width_um", 1)) from None
    finger = w // fingers
    pitch = RAIL_WIDTH + RAIL_SPACE

    # row 0 with its gate bars down, the gate rails under it, then row 1 flipped with its gate bars up
    grid = [place_row(cell, device, w, l, fingers, rows_of[0], 0, False)]
    channel_top = grid[0][0][1].gate.bottom
    gate_rails = [channel_top - RAIL_OFFSET - k * pitch for k in range(len(GATE_RAILS))]
    channel_bottom = gate_rails[-1] - RAIL_OFFSET
    # a flipped unit at y has its gate bar's top at y + finger - channel_top
    grid.append(place_row(cell, device, w, l, fingers, rows_of[1], channel_bottom - finger + channel_top, True))

    # drain side rails, above row 0 and below row 1
    strip_top = max(strip.top for _, unit in grid[0] for strip in unit.strips)
    strip_bottom = min(strip.bottom for _, unit in grid[1] for strip in unit.strips)
    rails = {}
    for index in range(3):
        offset = RAIL_OFFSET + index * pitch
        rails[(0, RAILS[0][index])] = strip_top + offset
        rails[(1, RAILS[1][index])] = strip_bottom - offset

    # strips up (row 0) or down (row 1) to their rail, with a via
    mos.strips_to_rails(cell, grid, rails, DRAINS, stack)

    # gate tabs from each bar into the channel, onto the rail of its own net
    for row_index, row in enumerate(grid):
        for tag, unit in row:
            if tag == "D":
                continue
            y = gate_rails[GATE_RAIL_OF[row_index][tag]]
            tab = draw.centre(unit.gate)
            pad = draw.via(cell, "Via1", tab.x, y)["Metal1"]
            draw.rect(cell, "Metal1", pad.left, y, pad.right, tab.y)

    # columns in the gaps: DA and GA next to the left dummy, DB and GB next to the right one, S at the centre
    gaps = [draw.middle(grid[0][i][1].active.right, grid[0][i + 1][1].active.left) for i in range(len(grid[0]) - 1)]
    columns = {"DA": gaps[0], "S": gaps[len(gaps) // 2], "DB": gaps[-1]}
    column_width = 2 * rule("Mn_a")
    for net, x in columns.items():
        ends = [rails[(0, net)], rails[(1, net)]]
        for y in ends:
            draw.via(cell, "Via2", x, y)
        column_left, column_right = draw.span(x, x, column_width)
        draw.rect(cell, "Metal3", column_left, min(ends), column_right, max(ends))

    # gate rails of the two rows joined on Metal1, under the drain columns
    for net, x in (("GA", gaps[0]), ("GB", gaps[-1])):
        ends = [y for y, name in zip(gate_rails, GATE_RAILS) if name == net]
        pads = [draw.via(cell, "Via1", x, y)["Metal1"] for y in ends]
        draw.rect(cell, "Metal1", pads[0].left, min(ends), pads[0].right, max(ends))

    # every rail spans the whole array, so that no net has a longer one
    left, right = gaps[0] - RAIL_OVERHANG, gaps[-1] + RAIL_OVERHANG
    rail_boxes = {key: draw.rect_box(cell, "Metal2", rail(left, right, y)) for key, y in rails.items()}
    gate_boxes = [draw.rect_box(cell, "Metal2", rail(left, right, y)) for y in gate_rails]

    # dummies tied to the ring
    guard_ring.enclose_rows(cell, grid, list(rail_boxes.values()) + gate_boxes, ring_kind, ring_width_um)

    # ports on the rails of row 0 and on the gate rails next to it
    labelled = [(net, rail_boxes[(0, net)]) for net in RAILS[0]] + list(zip(GATE_RAILS[:2], gate_boxes[:2]))
    for net, box in labelled:
        draw.port(cell, "Metal2", net, draw.centred_in(box, RAIL_WIDTH, box.height()))
    return rows_of
