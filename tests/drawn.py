"""Properties of drawn layouts that the generators keep by construction: every edge on the kit's drawing
grid, and no contact or via array large enough for the kit's large-array space drawn at the small one."""

import klayout.db as db

from sukprim import draw, pdk

# text layers carry labels, not shapes
TEXT_SUFFIX = ".text"

# cut layer: its size, the large-array space and the count of rows and of columns beyond which that space holds,
# as keys of the kit's rule table, written here apart from the generators' own table (draw.LARGE_ARRAY)
LARGE_ARRAYS = {"Cont": ("Cont", "Cnt_a", "Cnt_b1", "Cnt_b1_nr"), "Via1": ("Via1", "V1_a", "V1_b1", "V1_b1_nr"),
                "Via2": ("Via2", "Vn_a", "Vn_b1", "Vn_b1_nr"), "Via3": ("Via3", "Vn_a", "Vn_b1", "Vn_b1_nr"),
                "Via4": ("Via4", "Vn_a", "Vn_b1", "Vn_b1_nr")}


def off_grid(layout, cell, grid=draw.GRID):
    """Layer name and point of every polygon vertex of the flattened cell that is off grid, text layers left out."""
    found = []
    for name in pdk.layers():
        if name.endswith(TEXT_SUFFIX):
            continue
        for polygon in db.Region(cell.begin_shapes_rec(pdk.layer(layout, name))).each():
            contours = [polygon.each_point_hull()] + [polygon.each_point_hole(k) for k in range(polygon.holes())]
            found += [(name, point) for contour in contours for point in contour if point.x % grid or point.y % grid]
    return found


def crowded_arrays(layout, cell, cut):
    """Lower-left corners of the cuts of every array of cut (a key of LARGE_ARRAYS) with more rows and more
    columns than the kit's large-array count whose cuts sit closer than the large-array space in both
    directions."""
    layer_name, _, large, count_key = LARGE_ARRAYS[cut]
    count = int(float(pdk.rules()[count_key]))
    # grown by half, two cuts closer than the large-array space touch
    half = (draw.rule(large) - 1) // 2
    cuts = db.Region(cell.begin_shapes_rec(pdk.layer(layout, layer_name)))
    found = []
    for array in cuts.sized(half).merged().each():
        members = cuts.interacting(db.Region(array))
        boxes = [polygon.bbox() for polygon in members.each()]
        if len({box.left for box in boxes}) <= count or len({box.bottom for box in boxes}) <= count:
            continue
        # a pair close along a row joins when grown along x only, a pair close along a column along y only
        # (sized(dx, dy, mode))
        close_x = members.sized(half, 0, 2).merged().count() < len(boxes)
        close_y = members.sized(0, half, 2).merged().count() < len(boxes)
        if close_x and close_y:
            found += [box.p1 for box in boxes]
    return found
