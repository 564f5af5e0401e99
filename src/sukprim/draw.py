"""Shapes, contact and via arrays, and port labels. Coordinates are integer nm."""

import klayout.db as db

from . import pdk

GRID = 5

# cut layer, lower metal, upper metal, rule keys (size, space, enclosure below, enclosure above)
CUTS = {
    "Cont": ("Cont", None, "Metal1", ("Cnt_a", "Cnt_b", None, "M1_c1")),
    "Via1": ("Via1", "Metal1", "Metal2", ("V1_a", "V1_b", "V1_c1", "Vn_c1")),
    "Via2": ("Via2", "Metal2", "Metal3", ("Vn_a", "Vn_b", "Vn_c1", "Vn_c1")),
    "Via3": ("Via3", "Metal3", "Metal4", ("Vn_a", "Vn_b", "Vn_c1", "Vn_c1")),
    "Via4": ("Via4", "Metal4", "Metal5", ("Vn_a", "Vn_b", "Vn_c1", "Vn_c1")),
    "TopVia1": ("TopVia1", "Metal5", "TopMetal1", ("TV1_a", "TV1_b", "TV1_c", "TV1_d")),
    "TopVia2": ("TopVia2", "TopMetal1", "TopMetal2", ("TV2_a", "TV2_b", "TV2_c", "TV2_d")),
}

# large-array space and the count of rows and of columns beyond which it holds
LARGE_ARRAY = {"Cont": ("Cnt_b1", "Cnt_b1_nr"), "Via1": ("V1_b1", "V1_b1_nr"), "Via2": ("Vn_b1", "Vn_b1_nr"),
               "Via3": ("Vn_b1", "Vn_b1_nr"), "Via4": ("Vn_b1", "Vn_b1_nr")}

MIN_AREA = {"Metal1": "M1_d", "Metal2": "Mn_d", "Metal3": "Mn_d", "Metal4": "Mn_d", "Metal5": "Mn_d"}


def nm(value_um):
    return int(round(value_um * 1000))


def length(name, value_um):
    """A length parameter in um as integer nm, refused off the 5 nm grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{name} must be a number of um, got {value_um!r}")
    value = value_um * 1000
    if abs(value - round(value / GRID) * GRID) > 1e-6:
        raise ValueError(f"{name} must be on the {GRID} nm grid, got {value_um:g} um")
    return int(round(value))


def rule(key):
    """A rule of the kit's DRC deck, in nm."""
    return nm(float(pdk.rules()[key]))


def snap_down(value):
    return (value // GRID) * GRID


def snap_up(value):
    return -((-value) // GRID) * GRID


def rect(cell, layer_name, left, bottom, right, top):
    layout = cell.layout()
    box = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
    cell.shapes(pdk.layer(layout, layer_name)).insert(box)
    return box


def rect_box(cell, layer_name, box):
    return rect(cell, layer_name, box.left, box.bottom, box.right, box.top)


def span(low, high, width):
    """(start, end) of width placed about the middle of low and high, the start rounded down onto the grid.

    Every shape that is centred on another goes through here, so that its edges stay on the grid when
    the span it is centred on, or its own width, is an odd number of grid steps.
    """
    if width % GRID:
        raise ValueError(f"a centred width must be a whole number of {GRID} nm steps, got {width} nm")
    start = snap_down((low + high - width) // 2)
    return start, start + width


def middle(low, high):
    """Middle of low and high, rounded down onto the grid."""
    return span(low, high, 0)[0]


def centre(box):
    """Middle of box (db.Box), rounded down onto the grid."""
    return db.Point(middle(box.left, box.right), middle(box.bottom, box.top))


def centred(x, y, width, height=None):
    """Box of width by height (square by default) about the point (x, y), through span."""
    left, right = span(x, x, width)
    bottom, top = span(y, y, width if height is None else height)
    return db.Box(left, bottom, right, top)


def centred_in(box, width, height):
    """Box of width by height about the middle of box, through span."""
    left, right = span(box.left, box.right, width)
    bottom, top = span(box.bottom, box.top, height)
    return db.Box(left, bottom, right, top)


def fit(low, high, margin, size, space):
    """Cuts of size at space that fit between low and high less margin at each end, centred: (count, start)."""
    room = high - low - 2 * margin
    count = max(0, (room + space) // (size + space))
    used = max(0, count * size + (count - 1) * space)
    return count, span(low + margin, high - margin, used)[0]


def cut_array(cell, cut, box, margin_x=0, margin_y=0):
    """Fill box (db.Box) with as many cuts as fit at minimum pitch, centred; returns the cut count.

    An array of more rows and more columns than the kit's large-array count (Cnt.b1, V1.b1, Vn.b1) takes
    the large-array space in one direction, the one that keeps more cuts; the rule asks for it in one
    direction only.
    """
    layer_name, _, _, keys = CUTS[cut]
    size = rule(keys[0])
    space = rule(keys[1])

    def spaced(space_x, space_y):
        columns, left = fit(box.left, box.right, margin_x, size, space_x)
        rows, bottom = fit(box.bottom, box.top, margin_y, size, space_y)
        return columns, rows, left, bottom, space_x, space_y

    placed = spaced(space, space)
    if cut in LARGE_ARRAY:
        large, count = LARGE_ARRAY[cut]
        if min(placed[:2]) > int(float(pdk.rules()[count])):
            # the first of the two wins a tie
            options = (spaced(rule(large), space), spaced(space, rule(large)))
            placed = max(options, key=lambda option: option[0] * option[1])
    columns, rows, left, bottom, space_x, space_y = placed
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space_x)
            y = bottom + j * (size + space_y)
            rect(cell, layer_name, x, y, x + size, y + size)
    return columns * rows


def via(cell, cut, x, y):
    """One cut centred on (x, y) with square landing pads on both metals, each at least its minimum area."""
    layer_name, lower, upper, keys = CUTS[cut]
    size = rule(keys[0])
    rect_box(cell, layer_name, centred(x, y, size))
    pads = {}
    for metal, key in ((lower, keys[2]), (upper, keys[3])):
        if metal is None:
            continue
        side = size + 2 * rule(key)
        area = float(pdk.rules()[MIN_AREA[metal]]) * 1e6
        while side * side < area:
            side += 2 * GRID
        pads[metal] = rect_box(cell, metal, centred(x, y, side))
    return pads


def via_stack(cell, x, y, low, high):
    """Cuts from Metal<low> up to Metal<high> at (x, y)."""
    for level in range(low, high):
        via(cell, f"Via{level}", x, y)


def port(cell, metal, name, box):
    """Port on metal: pin shape and text at the centre of box, in the top cell."""
    rect(cell, f"{metal}.pin", box.left, box.bottom, box.right, box.top)
    layout = cell.layout()
    point = centre(box)
    text = db.Text(name, db.Trans(point.x, point.y))
    cell.shapes(pdk.layer(layout, f"{metal}.text")).insert(text)
