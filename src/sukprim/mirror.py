"""Common-centroid current mirror: reference (A) and output (B, C, ...) units interleaved about one centre,
a dummy at each row end, and a guard ring of the kind that the device needs."""

import klayout.db as db

from . import draw, guard_ring, mos
from .draw import rule

UNIT_SPACE = 800          # Activ to Activ between units; leaves room for a via stack column
RAIL_WIDTH = 400
RAIL_SPACE = 300
RAIL_OFFSET = 500         # strip end to the centre of the first rail
RAIL_OVERHANG = 200

# tags of the output groups; "D" marks a dummy
OUTPUT_TAGS = "BCEFGHIJ"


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


def output_nets(outputs):
    """Drain net of each output tag: OUT for one group, OUT1 to OUTn for more."""
    if outputs == 1:
        return {"B": "OUT"}
    return {tag: f"OUT{k + 1}" for k, tag in enumerate(OUTPUT_TAGS[:outputs])}


def check_counts(ratio, units, rows, outputs=1):
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise ValueError(f"ratio must be an integer of at least 1, got {ratio!r}")
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise ValueError(f"units must be an integer of at least 1, got {units!r}")
    if rows not in (1, 2):
        raise ValueError(f"rows must be 1 or 2, got {rows!r}")
    if not isinstance(outputs, int) or isinstance(outputs, bool) or not 1 <= outputs <= len(OUTPUT_TAGS):
        raise ValueError(f"outputs must be an integer from 1 to {len(OUTPUT_TAGS)}, got {outputs!r}")
    reference, output = units, ratio * units
    if rows == 1 and outputs > 1 and output % 2:
        raise ValueError(f"outputs = {outputs} groups of ratio * units = {output} units are all odd, and only one "
                         "odd group can sit at the centre of one row; use an even ratio * units")
    if rows == 1 and reference % 2 and output % 2:
        raise ValueError(f"units = {units} with ratio = {ratio} gives {reference} and {output} units, "
                         "both odd, which can't share one centre in one row; use an even units or ratio")
    if rows == 2 and (reference % 2 or output % 2):
        raise ValueError(f"units = {units} with ratio = {ratio} gives {reference} and {output} units; "
                         "two rows need an even count in each group")


def spread(reference, output, tags):
    """interleave of the reference against all output units, the output slots then dealt to the
    output groups in turn; one output group gives interleave itself."""
    turns = iter(tags * output)
    return [tag if tag == "A" else next(turns) for tag in interleave(reference, output * len(tags))]


def pattern(ratio, units, rows, outputs=1):
    """Rows of 'A' (reference) and 'B', 'C', ... (outputs), dummies excluded, each group centred on the
    array's centre. With ratio 1 the groups are equal and share their slots unit by unit; above it the
    reference, the smallest group, sits nearest the centre."""
    check_counts(ratio, units, rows, outputs)
    reference, output = units, ratio * units
    tags = OUTPUT_TAGS[:outputs]
    if ratio > 1:
        return centred_pattern(reference, output, rows, tags)
    if rows == 2:
        top = spread(reference // 2, output // 2, tags)
        return [top, top[::-1]]
    half = spread(reference // 2, output // 2, tags)
    middle = ["A"] if reference % 2 else ["B"] if output % 2 else []
    return [half[::-1] + middle + half]


def centred_pattern(reference, output, rows, tags):
    """Slots pair up through the centre, (c, n - 1 - c) in one row of n and (0, c) with (1, n - 1 - c) in
    two; an odd group takes the middle slot of one row. The reference takes the pairs nearest the centre
    and the output groups take the rest in turn, so a small reference is never at a row end beside the
    dummies."""
    columns = (reference + output * len(tags)) // rows
    grid = [[None] * columns for _ in range(rows)]
    order = sorted(range(columns), key=lambda column: (abs(2 * column - columns + 1), column))
    if rows == 1:
        if columns % 2:
            grid[0][columns // 2] = "A" if reference % 2 else "B"
        order = [column for column in order if column < columns - 1 - column]
    deal = ["A"] * (reference // 2) + [tag for _ in range(output // 2) for tag in tags]
    for column, tag in zip(order, deal):
        grid[0][column] = tag
        grid[rows - 1][columns - 1 - column] = tag
    return grid


def columns(gaps, outputs):
    """x of each net's Metal3 column among the gaps between units: REF next to the left dummy, S at the
    centre, and the outputs spread over the gaps left, the last one next to the right dummy."""
    centre = len(gaps) // 2
    free = [x for index, x in enumerate(gaps) if index not in (0, centre)]
    if len(free) < len(outputs):
        raise ValueError(f"outputs = {len(outputs)} needs {len(outputs) + 2} column gaps in a row, "
                         f"and the row has {len(gaps)}")
    picked = {"REF": gaps[0]}
    for k, net in enumerate(outputs):
        picked[net] = free[(k + 1) * len(free) // len(outputs) - 1]
    picked["S"] = gaps[centre]
    return picked


def mirror_cc(cell, device="nmos", w_um=2.0, l_um=1.0, fingers=2, ratio=1, units=4, rows=1, ring_width_um=None,
              outputs=1, diode=True, stack=1):
    """Draw the mirror into cell. Each unit is one device of w_um (all fingers) by l_um; the reference
    has units of them and each of the outputs groups ratio * units. Ports REF, OUT (OUT1 to OUTn for
    more than one output), S and the ring (VSS for nmos, VDD for pmos). With diode the reference drain
    is tied to the gates; without it the gates have a port G of their own. Dummies have gate, source
    and drain on the ring. With stack above 1 a unit's fingers are joined in series chains of stack
    fingers, so a unit is fingers / stack such chains in parallel."""
    w = draw.length("w_um", w_um)
    l = draw.length("l_um", l_um)
    mos.check(device, w, l, fingers)
    mos.check_stack(stack, fingers)
    rows_of = pattern(ratio, units, rows, outputs)
    if not isinstance(diode, bool):
        raise ValueError(f"diode must be True or False, got {diode!r}")
    ring_kind = "p" if device == "nmos" else "n"
    guard_ring.ring_width(ring_kind, ring_width_um)
    finger = w // fingers
    drains = output_nets(outputs)
    nets = {"A": "REF", **drains}
    rail_nets = ("S", "REF", *drains.values())

    # a row of n units has n + 1 gaps between its dummies; refused here, before anything is drawn
    columns(list(range(len(rows_of[0]) + 1)), list(drains.values()))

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

    # column gaps, the same in both rows
    gaps = [draw.middle(grid[0][i][1].active.right, grid[0][i + 1][1].active.left) for i in range(len(grid[0]) - 1)]
    column_x = columns(gaps, list(drains.values()))

    # pSD of the two rows would leave a notch between them (pSD.b), so each column gets one piece
    if rows == 2 and device == "pmos":
        for (_, upper), (_, lower) in zip(*grid):
            joined = upper.implant + lower.implant
            draw.rect(cell, "pSD", joined.left, joined.bottom, joined.right, joined.top)

    # rail heights: above row 0 and below row 1, in the order S, REF, outputs away from the row
    strip_top = max(strip.top for _, unit in grid[0] for strip in unit.strips)
    rails = {}
    for index, net in enumerate(rail_nets):
        offset = RAIL_OFFSET + index * (RAIL_WIDTH + RAIL_SPACE)
        rails[(0, net)] = strip_top + offset
        if rows == 2:
            strip_bottom = min(strip.bottom for _, unit in grid[1] for strip in unit.strips)
            rails[(1, net)] = strip_bottom - offset

    # strips up (row 0) or down (row 1) to their rail, with a via
    reach = mos.strips_to_rails(cell, grid, rails, nets, stack)

    # gate band across the active units
    actives = [unit for tag, unit in grid[0] if tag != "D"]
    gate_left = actives[0].gate.left
    gate_right = actives[-1].gate.right

    # columns between the rows' rails; with diode the REF column also drops onto the gate band
    column_width = 2 * rule("Mn_a")
    for net, x in column_x.items():
        ends = [rails[(row_index, net)] for row_index in range(rows)]
        if net == "REF" and diode:
            ends.append(draw.centre(band).y)
            draw.via_stack(cell, x, draw.centre(band).y, 1, 3)
            gate_left = min(gate_left, x)
        if len(ends) < 2:
            continue
        for row_index in range(rows):
            draw.via(cell, "Via2", x, rails[(row_index, net)])
            reach[(row_index, net)].append(x)
        column_left, column_right = draw.span(x, x, column_width)
        draw.rect(cell, "Metal3", column_left, min(ends), column_right, max(ends))
    gate = draw.rect(cell, "Metal1", gate_left, band.bottom, gate_right, band.top)

    # rails
    rail_boxes = {}
    for (row_index, net), y in rails.items():
        xs = reach[(row_index, net)]
        bottom, top = draw.span(y, y, RAIL_WIDTH)
        rail_boxes[(row_index, net)] = draw.rect(cell, "Metal2", min(xs) - RAIL_OVERHANG, bottom,
                                                 max(xs) + RAIL_OVERHANG, top)

    # dummies tied to the ring
    guard_ring.enclose_rows(cell, grid, rail_boxes.values(), ring_kind, ring_width_um)

    # ports on the rails of row 0, and G on the gate band
    for net in rail_nets:
        box = rail_boxes[(0, net)]
        draw.port(cell, "Metal2", net, draw.centred_in(box, RAIL_WIDTH, box.height()))
    if not diode:
        draw.port(cell, "Metal1", "G", draw.centred_in(gate, RAIL_WIDTH, gate.height()))
    return rows_of
