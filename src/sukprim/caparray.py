"""Unit cap_cmim array: equal MIM units in a grid, two or more groups interleaved about one centre,
a ring of dummy units, top plates on TopMetal2 lanes of equal length and bottom plates on one
Metal5 plate.

Every row of active units carries one TopMetal2 lane per group over the units, and each unit
drops a TopVia2 onto the lane of its own group. The lanes of a group meet on a TopMetal1 spine
beside the array, so every group has the same lane length, spine length and via count.
"""

import math
from dataclasses import dataclass
from string import ascii_uppercase

import klayout.db as db

from . import draw, pdk
from .draw import rule

MAX_UNITS = 50
MIN_UNIT_FF = 10.0
MAX_GROUPS = 8
NAMES = ascii_uppercase[:MAX_GROUPS]
SPINE_WIDTH = 2000
VIAS_PER_UNIT = 2
TIE_CUTS = 2


@dataclass
class Array:
    pattern: list         # rows of group indices, bottom row first; dummies excluded
    units: dict           # (row, column) of every active unit -> its MIM box
    ports: dict           # group name or "VSS" -> labelled box


def density():
    """Area (fF/um2) and perimeter (fF/um) terms of cap_cmim from the kit's PCell tech file."""
    table = pdk.device_limits()
    return pdk.si(table["cmim_caspec"]) * 1e3, pdk.si(table["cmim_cpspec"]) * 1e9


def unit_ff(w_um, l_um):
    area, perimeter = density()
    return area * w_um * l_um + perimeter * 2 * (w_um + l_um)


def check_unit(w, l):
    table = pdk.device_limits()
    side_min = draw.nm(pdk.si_um(table["cmim_minLW"]))
    for name, side in (("w_um", w), ("l_um", l)):
        if side < side_min:
            raise ValueError(f"{name} must be at least the kit's cmim minimum of {side_min / 1000:g} um, "
                             f"got {side / 1000:g} um")
    area_max = float(pdk.rules()["Mim_g"])
    if w * l / 1e6 > area_max:
        raise ValueError(f"w_um * l_um must be at most {area_max:g} um2 (MIM.g), got {w * l / 1e6:g} um2")
    value = unit_ff(w / 1000, l / 1000)
    if value < MIN_UNIT_FF:
        raise ValueError(f"w_um by l_um gives {value:.2f} fF a unit; a unit must be at least {MIN_UNIT_FF:g} fF, "
                         "so that one dropped unit moves its group by more than LVS allows")


def check_counts(groups, units):
    if not isinstance(groups, int) or isinstance(groups, bool) or not 2 <= groups <= MAX_GROUPS:
        raise ValueError(f"groups must be an integer from 2 to {MAX_GROUPS}, got {groups!r}")
    if not isinstance(units, int) or isinstance(units, bool) or not 2 <= units <= MAX_UNITS:
        raise ValueError(f"units must be an integer from 2 to {MAX_UNITS} a group, got {units!r}")
    if units % 2:
        raise ValueError(f"units must be even, got {units}: equal groups of an odd count can't share one centre, "
                         "because only one unit can sit on it")


def grid_shape(groups, units):
    """Rows and columns of the active grid, as near square as the total allows, never taller than wide."""
    total = groups * units
    rows = max(divisor for divisor in range(1, math.isqrt(total) + 1) if total % divisor == 0)
    return rows, total // rows


def pattern(groups, units):
    """Rows of group indices. Each unit is paired with its image through the centre and the pair goes
    to one group, so every group's centroid is the centre; the pairs are dealt diagonally, which
    gives a checkerboard for two groups, and in turn where the diagonal would give unequal groups."""
    check_counts(groups, units)
    rows, columns = grid_shape(groups, units)
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    half = cells[:len(cells) // 2]
    dealt = [(r + c) % groups for r, c in half]
    if any(dealt.count(g) != units // 2 for g in range(groups)):
        dealt = [k % groups for k in range(len(half))]
    grid = [[None] * columns for _ in range(rows)]
    for (r, c), group in zip(half, dealt):
        grid[r][c] = group
        grid[rows - 1 - r][columns - 1 - c] = group
    return grid


def cap_array(cell, w_um=9.1, l_um=9.1, units=8, groups=2):
    """Draw the array into cell; returns an Array. Ports A, B, ... (top plates of each group, on
    the TopMetal1 spines) and VSS (every bottom plate and every dummy, on Metal5)."""
    w = draw.length("w_um", w_um)
    l = draw.length("l_um", l_um)
    check_unit(w, l)
    grid = pattern(groups, units)
    rows, columns = len(grid), len(grid[0])
    layout = cell.layout()
    variant = pdk.pcell(layout, "cmim", w=pdk.um(w / 1000), l=pdk.um(l / 1000))

    # unit geometry in the PCell's frame
    mim = variant.bbox_per_layer(pdk.layer(layout, "MIM"))
    plate = variant.bbox_per_layer(pdk.layer(layout, "TopMetal1"))
    inset = plate.left - mim.left
    lane_width = rule("TM2_a")
    lane_pitch_min = lane_width + rule("TM2_b")
    via_size, via_space = rule("TV2_a"), rule("TV2_b")
    landing = via_size + 2 * max(rule("TV2_c"), rule("TV2_d"))
    plate_space = rule("TM1_b")

    # Lanes are spread evenly over the row pitch, dummy rows included, so that every lane has
    # lanes of other groups at the same distance on both sides. The top plates are drawn taller
    # than the MIM where that is needed to land the outer lanes' vias, and wider on narrow units.
    gap = max(rule("Mim_b"), plate_space - 2 * inset)
    plate_width = max(plate.width(), landing, rule("TM1_a"))
    plate_width += plate_width % (2 * draw.GRID)
    pitch_x = max(w + gap, plate_width + plate_space)
    step = 2 * groups * draw.GRID
    pitch_y = max(l + gap, groups * lane_pitch_min)
    while True:
        pitch_y = -(-pitch_y // step) * step
        lane_step = pitch_y // groups
        plate_height = max(plate.height(), (groups - 1) * lane_step + landing)
        plate_height += plate_height % (2 * draw.GRID)
        if plate_height + plate_space <= pitch_y:
            break
        pitch_y = plate_height + plate_space

    # units, dummies included, with their tall top plates; (0, 0) is the lower left dummy
    units_at = {}
    plates = {}
    for r in range(rows + 2):
        for c in range(columns + 2):
            x, y = c * pitch_x, r * pitch_y
            cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(x - mim.left, y - mim.bottom)))
            box = db.Box(x, y, x + w, y + l)
            plates[(r, c)] = draw.rect_box(cell, "TopMetal1", draw.centred_in(box, plate_width, plate_height))
            units_at[(r, c)] = box

    # dummy top plates tied down to the bottom plate beside the array
    tie_length = rule("Mim_e") + rule("TM1_a")
    ties = db.Box()
    for (r, c), box in units_at.items():
        if 1 <= r <= rows and 1 <= c <= columns:
            continue
        if r == 0 or r == rows + 1:
            side = -1 if r == 0 else 1
            ties += tie(cell, plates[(r, c)], "y", side, tie_length)
        else:
            side = -1 if c == 0 else 1
            ties += tie(cell, plates[(r, c)], "x", side, tie_length)

    # one Metal5 plate under everything, which joins the bottom plates
    backplate = db.Box()
    for box in units_at.values():
        backplate += box.enlarged(rule("Mim_c"), rule("Mim_c"))
    backplate += ties.enlarged(rule("TV1_c"), rule("TV1_c"))
    draw.rect(cell, "Metal5", backplate.left, backplate.bottom, backplate.right, backplate.top)

    # spines: even groups on the left, odd ones on the right, each a TopMetal1 space further out
    spine_x = {}
    for g in range(groups):
        if g % 2 == 0:
            right_edge = backplate.left - plate_space if g == 0 else spine_x[g - 2][0] - plate_space
            spine_x[g] = (right_edge - SPINE_WIDTH, right_edge)
        else:
            left_edge = backplate.right + plate_space if g == 1 else spine_x[g - 2][1] + plate_space
            spine_x[g] = (left_edge, left_edge + SPINE_WIDTH)
    lane_left = min(x0 for x0, _ in spine_x.values())
    lane_right = max(x1 for _, x1 in spine_x.values())

    # lanes over every active row, one slot a group
    lanes = {}
    for r in range(1, rows + 1):
        centre = draw.centre(plates[(r, 1)]).y
        for g in range(groups):
            y = centre + (2 * g - (groups - 1)) * lane_step // 2
            bottom, top = draw.span(y, y, lane_width)
            lanes[(r, g)] = draw.rect(cell, "TopMetal2", lane_left, bottom, lane_right, top)

    # unit vias onto the lane of the unit's group, two where the plate is wide enough
    via_span = VIAS_PER_UNIT * via_size + (VIAS_PER_UNIT - 1) * via_space
    per_unit = VIAS_PER_UNIT if plate_width >= via_span + 2 * rule("TV2_c") else 1
    for r in range(1, rows + 1):
        for c in range(1, columns + 1):
            lane = lanes[(r, grid[r - 1][c - 1])]
            via_row(cell, "TopVia2", draw.centre(plates[(r, c)]).x, draw.centre(lane).y, per_unit, via_size, via_space)

    # The dummy rows get the same lanes, on VSS, so that the outermost lanes see a neighbour at
    # the lane step as every other lane does. With three or more groups only the first and the
    # last group would have such an edge lane otherwise.
    for r in (0, rows + 1):
        centre = draw.centre(plates[(r, 0)]).y
        for slot in range(groups):
            y = centre + (2 * slot - (groups - 1)) * lane_step // 2
            bottom, top = draw.span(y, y, lane_width)
            draw.rect(cell, "TopMetal2", lane_left, bottom, lane_right, top)
            for c in range(columns + 2):
                via_row(cell, "TopVia2", draw.centre(plates[(r, c)]).x, y, per_unit, via_size, via_space)

    # spines from the lowest active lane to the highest, one via on each lane of their own
    ports = {}
    low = min(lane.bottom for lane in lanes.values())
    high = max(lane.top for lane in lanes.values())
    for g in range(groups):
        x0, x1 = spine_x[g]
        own = [lanes[(r, g)] for r in range(1, rows + 1)]
        spine = draw.rect(cell, "TopMetal1", x0, low, x1, high)
        for lane in own:
            via_row(cell, "TopVia2", draw.middle(x0, x1), draw.centre(lane).y, 1, via_size, via_space)
        label = draw.centred_in(spine, SPINE_WIDTH, SPINE_WIDTH)
        draw.port(cell, "TopMetal1", NAMES[g], label)
        ports[NAMES[g]] = label

    label = db.Box(backplate.left, backplate.bottom, backplate.left + 2000, backplate.bottom + 2000)
    draw.port(cell, "Metal5", "VSS", label)
    ports["VSS"] = label
    active = {(r - 1, c - 1): box for (r, c), box in units_at.items() if 1 <= r <= rows and 1 <= c <= columns}
    return Array(pattern=grid, units=active, ports=ports)


def via_row(cell, cut, x, y, count, size, space):
    """count cuts of size in a row along x, centred on (x, y)."""
    start = draw.span(x, x, count * size + (count - 1) * space)[0]
    bottom = draw.span(y, y, size)[0]
    for k in range(count):
        left = start + k * (size + space)
        draw.rect(cell, cut, left, bottom, left + size, bottom + size)


def tie(cell, plate, axis, side, length):
    """A TopMetal1 tab from a dummy's top plate out past its MIM, with TopVia1 cuts down to Metal5;
    returns the tab's pad."""
    size, space, enclosure = rule("TV1_a"), rule("TV1_b"), rule("TV1_d")
    pad_depth = max(rule("TM1_a"), size + 2 * enclosure)
    # never wider than the plate, which would leave a notch where the tab meets it
    along = plate.width() if axis == "y" else plate.height()
    span = min(TIE_CUTS * size + (TIE_CUTS - 1) * space + 2 * enclosure, along)
    span -= span % (2 * draw.GRID)
    if axis == "y":
        left, right = draw.span(plate.left, plate.right, span)
        edge = plate.bottom if side < 0 else plate.top
        far = edge + side * (length + pad_depth)
        tab = db.Box(left, min(edge, far), right, max(edge, far))
        pad = db.Box(tab.left, min(far, far - side * pad_depth), tab.right, max(far, far - side * pad_depth))
    else:
        bottom, top = draw.span(plate.bottom, plate.top, span)
        edge = plate.left if side < 0 else plate.right
        far = edge + side * (length + pad_depth)
        tab = db.Box(min(edge, far), bottom, max(edge, far), top)
        pad = db.Box(min(far, far - side * pad_depth), tab.bottom, max(far, far - side * pad_depth), tab.top)
    draw.rect(cell, "TopMetal1", tab.left, tab.bottom, tab.right, tab.top)
    draw.cut_array(cell, "TopVia1", pad, margin_x=enclosure, margin_y=enclosure)
    return pad
