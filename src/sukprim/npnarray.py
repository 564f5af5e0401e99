"""npn array: npn13G2 units of one emitter on a square grid, the N units of side 1 in a centred block and
the ratio * N units of side 2 around them, inside a substrate guard ring.

The units touch, and the p+ rings that the PCell draws round every unit are joined and contacted into one
substrate mesh, so that no unit sits far from a tie however large the grid. Every row carries a Metal3 lane
per net across the whole grid, each unit drops the same stubs onto the lanes of its own side, and the lanes
of a net meet on a Metal2 spine at both sides of the grid.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from . import draw, guard_ring, pdk
from .draw import rule

MAX_SIDE = 16
LANE_WIDTH = 500
STUB_WIDTH = 300
STRAP_WIDTH = 250
STRAP_OVERLAP = 100
SPINE_WIDTH = 500
SPINE_SPACE = 400

# lane centres in the unit's own frame, nm: emitters over the emitter pad, collectors above the collector
# bar, bases below the base bar
LANES = {"E1": -450, "E2": 450, "C1": 1750, "C2": 2650, "B1": -1750, "B2": -2650}


@dataclass
class Array:
    pattern: list         # rows of '1', '2' or 'D' (dummy), bottom row first
    units: dict           # (row, column) -> PCell box (its pSD outline)
    ports: dict           # net -> labelled box


@dataclass
class Device:
    """Where the npn13G2 PCell puts its terminals, in the PCell's own frame."""
    box: db.Box            # pSD outline, which sets the pitch
    collector: db.Box      # upper Metal1 bar
    base: db.Box           # lower Metal1 bar
    emitter: db.Box        # Metal1 strip under the Metal2 pad
    pad: db.Box            # Metal2 pad of the emitter
    ring: db.Box           # outer edge of the PCell's p+ ring
    hole: db.Box           # opening of the p+ ring


def device(layout):
    cell = pdk.pcell(layout, "npn13G2", Nx=1)
    metal1 = sorted((polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal1")))
                     .merged().each()), key=lambda box: box.bottom)
    pads = list(db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal2"))).merged().each())
    ring = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Activ"))).merged()
    holes = [polygon.bbox() for polygon in ring.holes().each()]
    if len(metal1) != 3 or len(pads) != 1 or len(holes) != 1:
        raise pdk.KitError("the npn13G2 PCell no longer draws three Metal1 bars, one Metal2 pad and one p+ ring")
    base, emitter, collector = metal1
    outer = max((polygon.bbox() for polygon in ring.each()), key=lambda box: box.area())
    return cell, Device(cell.bbox(), collector, base, emitter, pads[0].bbox(), outer, holes[0])


def check_counts(units, ratio):
    for name, value in (("units", units), ("ratio", ratio)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} must be an integer of at least 1, got {value!r}")
    block = math.isqrt(units)
    if block * block != units:
        raise ValueError(f"units must be a square number, so that side 1 fills a centred block, got {units}")
    if ratio * units % 2:
        raise ValueError(f"ratio * units must be even, so that side 2 is point-symmetric about the centre, "
                         f"got ratio = {ratio} with units = {units}")
    side = grid_side(units, ratio)
    if side > MAX_SIDE:
        raise ValueError(f"ratio = {ratio} with units = {units} needs a grid of {side} by {side}; "
                         f"at most {MAX_SIDE} by {MAX_SIDE} is drawn")


def grid_side(units, ratio):
    """Smallest grid that holds both sides with the block of side 1 centred."""
    block = math.isqrt(units)
    side = block
    while side * side < (1 + ratio) * units:
        side += 2
    return side


def pattern(units, ratio):
    """Rows of '1' (side 1), '2' (side 2) and 'D' (dummy), bottom row first. Side 2 takes the cells nearest
    the centre in point-symmetric pairs, and dummies the rest, so both sides share one centroid."""
    check_counts(units, ratio)
    side = grid_side(units, ratio)
    block = math.isqrt(units)
    start = (side - block) // 2
    rows = [["D"] * side for _ in range(side)]
    ring = []
    for row in range(side):
        for column in range(side):
            if start <= row < start + block and start <= column < start + block:
                rows[row][column] = "1"
            elif (row, column) < (side - 1 - row, side - 1 - column):
                offset = (2 * row - side + 1, 2 * column - side + 1)
                ring.append((offset[0] ** 2 + offset[1] ** 2, math.atan2(*offset), row, column))
    ring.sort()
    for _, _, row, column in ring[:ratio * units // 2]:
        rows[row][column] = "2"
        rows[side - 1 - row][side - 1 - column] = "2"
    return rows


def nets(diode):
    return ["C1", "C2", "E1", "E2"] if diode else ["C1", "C2", "B1", "B2", "E1", "E2"]


def npn_array(cell, units=1, ratio=8, diode=True, ring_width_um=None):
    """Draw the array into cell. Ports C1, E1, C2, E2 (and B1, B2 unless diode, where each side's bases
    sit on its collectors) and VSS on the guard ring. Dummies have all terminals on the substrate mesh."""
    rows = pattern(units, ratio)
    guard_ring.ring_width("p", ring_width_um)
    layout = cell.layout()
    unit_cell, unit = device(layout)
    pitch_x, pitch_y = unit.box.width(), unit.box.height()
    side = len(rows)
    names = nets(diode)

    # units, with the PCell's pSD outline of the bottom-left one at the origin
    placed = {}
    for row in range(side):
        for column in range(side):
            shift = db.Vector(column * pitch_x - unit.box.left, row * pitch_y - unit.box.bottom)
            cell.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(shift)))
            placed[(row, column)] = shift
    grid = db.Box(0, 0, side * pitch_x, side * pitch_y)

    body, xs, ys = substrate_mesh(cell, unit, placed, grid)

    # stubs of every unit onto the lanes of its side
    for (row, column), shift in placed.items():
        tag = rows[row][column]
        moved = {name: box.moved(shift) for name, box in vars(unit).items()}
        moved["shift"] = shift
        if tag == "D":
            tie_dummy(cell, moved)
        else:
            unit_stubs(cell, moved, tag, diode)

    # lanes across the grid, spines at both sides
    spine_x = {}
    for index, net in enumerate(reversed(names)):
        offset = guard_ring.CLEARANCE + index * (SPINE_WIDTH + SPINE_SPACE)
        spine_x[net] = (grid.left - offset - SPINE_WIDTH, grid.right + offset)
    lane_left = min(left for left, _ in spine_x.values())
    lane_right = max(right for _, right in spine_x.values()) + SPINE_WIDTH
    lane_y = {net: [row * pitch_y - unit.box.bottom + LANES[net] for row in range(side)] for net in names}
    for net in names:
        for y in lane_y[net]:
            bottom, top = draw.span(y, y, LANE_WIDTH)
            draw.rect(cell, "Metal3", lane_left, bottom, lane_right, top)
    ports = {}
    for net, lefts in spine_x.items():
        low = draw.span(min(lane_y[net]), min(lane_y[net]), LANE_WIDTH)[0]
        high = draw.span(max(lane_y[net]), max(lane_y[net]), LANE_WIDTH)[1]
        for left in lefts:
            spine = draw.rect(cell, "Metal2", left, low, left + SPINE_WIDTH, high)
            for y in lane_y[net]:
                cut(cell, "Via2", draw.middle(left, left + SPINE_WIDTH), y)
        draw.port(cell, "Metal2", net, spine)
        ports[net] = spine

    # ring round grid and spines, the mesh bridged out to it
    inner = db.Box(lane_left, grid.bottom, lane_right, grid.top).enlarged(guard_ring.CLEARANCE, guard_ring.CLEARANCE)
    ports["VSS"] = guard_ring.guard_ring(cell, inner, "p", ring_width_um)
    bridge_mesh(cell, body, xs, ys, inner)
    return Array(rows, {key: unit.box.moved(shift) for key, shift in placed.items()}, ports)


def substrate_mesh(cell, unit, placed, grid):
    """Activ between the PCells' p+ rings, which makes one ptap mesh round every unit, contacted and
    covered with Metal1; returns the mesh's outline and the hole edges in x and y."""
    body = db.Box(grid.left + unit.ring.left - unit.box.left, grid.bottom + unit.ring.bottom - unit.box.bottom,
                  grid.right - (unit.box.right - unit.ring.right), grid.top - (unit.box.top - unit.ring.top))
    holes = [unit.hole.moved(shift) for shift in placed.values()]
    mesh = db.Region(body)
    for hole in holes:
        mesh -= db.Region(hole)
    layout = cell.layout()
    cell.shapes(pdk.layer(layout, "Activ")).insert(mesh)
    cell.shapes(pdk.layer(layout, "Metal1")).insert(mesh)

    # contact rows along the horizontal bands, columns along the vertical bands between them
    xs = sorted({hole.left for hole in holes} | {hole.right for hole in holes})
    ys = sorted({hole.bottom for hole in holes} | {hole.top for hole in holes})
    for low, high in zip([body.bottom] + ys[1::2], ys[0::2] + [body.top]):
        draw.cut_array(cell, "Cont", db.Box(body.left, low, body.right, high),
                       margin_x=rule("Cnt_c"), margin_y=rule("Cnt_c"))
    for left, right in zip([body.left] + xs[1::2], xs[0::2] + [body.right]):
        for low, high in zip(ys[0::2], ys[1::2]):
            draw.cut_array(cell, "Cont", db.Box(left, low, right, high), margin_x=rule("Cnt_c"), margin_y=rule("Cnt_b"))
    return body, xs, ys


def unit_stubs(cell, unit, tag, diode):
    """Via stubs from the unit's collector, base and emitter up to the Metal3 lanes of its side."""
    x = draw.centre(unit["collector"]).x
    left, right = draw.span(x, x, STUB_WIDTH)
    centre = unit["shift"].y
    collector_lane = centre + LANES[f"C{tag}"]
    lane_top = draw.span(collector_lane, collector_lane, LANE_WIDTH)[1]
    draw.rect(cell, "Metal2", left, unit["collector"].bottom, right, lane_top)
    cut(cell, "Via1", x, draw.centre(unit["collector"]).y)
    cut(cell, "Via2", x, collector_lane)
    if diode:
        collector, base = unit["collector"], unit["base"]
        draw.rect(cell, "Metal1", min(collector.right, base.right) - STRAP_OVERLAP, base.bottom,
                  max(collector.right, base.right) + STRAP_WIDTH, collector.top)
    else:
        base_lane = centre + LANES[f"B{tag}"]
        lane_bottom = draw.span(base_lane, base_lane, LANE_WIDTH)[0]
        draw.rect(cell, "Metal2", left, lane_bottom, right, unit["base"].top)
        cut(cell, "Via1", x, draw.centre(unit["base"]).y)
        cut(cell, "Via2", x, base_lane)
    cut(cell, "Via2", draw.centre(unit["pad"]).x, centre + LANES[f"E{tag}"])


def tie_dummy(cell, unit):
    """Collector, base and emitter of a dummy on Metal1 out to the substrate mesh."""
    hole = unit["hole"]
    for bar in (unit["collector"], unit["base"]):
        draw.rect(cell, "Metal1", bar.right - STRAP_OVERLAP, bar.bottom, hole.right, bar.top)
    emitter = unit["emitter"]
    y = draw.centre(emitter).y
    bottom, top = draw.span(y, y, STRAP_WIDTH)
    draw.rect(cell, "Metal1", hole.left, bottom, emitter.left + STRAP_OVERLAP, top)


def cut(cell, name, x, y):
    draw.rect_box(cell, name, draw.centred(x, y, rule(draw.CUTS[name][3][0])))


def bridge_mesh(cell, body, xs, ys, inner):
    """Metal1 from the mesh's bands out to the ring on all four sides."""
    for low, high in zip([body.bottom] + ys[1::2], ys[0::2] + [body.top]):
        draw.rect(cell, "Metal1", inner.left, low, body.left, high)
        draw.rect(cell, "Metal1", body.right, low, inner.right, high)
    for left, right in zip([body.left] + xs[1::2], xs[0::2] + [body.right]):
        draw.rect(cell, "Metal1", left, inner.bottom, right, body.bottom)
        draw.rect(cell, "Metal1", left, body.top, right, inner.top)
