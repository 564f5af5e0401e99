"""Properties of drawn layouts that the generators keep by construction: every edge on the kit's drawing
grid, and no contact or via array large enough for the kit's large-array space drawn at the small one."""

import klayout.db as db

from sukprim import draw, pdk

# text layers carry labels, not shapes
TEXT_SUFFIX = ".text"

# cut layer: its size, the large-array space and the count of rows and of columns beyond which that space holds,
# as keys of the kit's rule table (read here, not from the generators')
LARGE_ARRAYS = {"Cont": ("Cont", "Cnt_a", "Cnt_b1", "Cnt_b1_nr"), "Via1": ("Via1", "V1_a", "V1_b1", "V1_b1_nr"),
                "Via2": ("Via2", "Vn_a", "Vn_b1", "Vn_b1_nr"), "Via3": ("Via3", "Vn_a", "Vn_b1", "Vn_b1_nr"),
                "Via4": ("Via4", "Vn_a", "Vn_b1", "Vn_b1_nr")}


def rule(key):
    return int(round(float(pdk.rules()[key]) * 1000))


def off_grid(layout, cell, grid=draw.GRID):
    """Layer name and point of every polygon vertex of the flattened cell that is off grid, text layers left out."""
    names = {pdk.layer(layout, name): name for name in pdk.layers() if not name.endswith(TEXT_SUFFIX)}
    found = []
    for index, name in names.items():
        for polygon in db.Region(cell.begin_shapes_rec(index)).each():
            for point in polygon.each_point_hull():
                if point.x % grid or point.y % grid:
                    found.append((name, point))
            for hole in range(polygon.holes()):
                for point in polygon.each_point_hole(hole):
                    if point.x % grid or point.y % grid:
                        found.append((name, point))
    return found


def crowded_arrays(layout, cell, cut):
    """Lower-left corners of the cuts of every array of cut (a key of LARGE_ARRAYS) with more rows and more
    columns than the kit's large-array count whose cuts sit closer than the large-array space in both
    directions."""
    layer_name, _, large, count_key = LARGE_ARRAYS[cut]
    limit = rule(large)
    count = int(float(pdk.rules()[count_key]))
    boxes = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(pdk.layer(layout, layer_name))).each()]
    by_row, by_column = {}, {}
    for box in boxes:
        by_row.setdefault(box.bottom, []).append(box)
        by_column.setdefault(box.left, []).append(box)
    # neighbours closer than the large-array space along a row or along a column
    parent = {box.p1: box.p1 for box in boxes}

    def root(point):
        while parent[point] != point:
            parent[point] = parent[parent[point]]
            point = parent[point]
        return point

    close_x, close_y = set(), set()
    for line, key, edge in ((by_row, lambda box: box.left, "x"), (by_column, lambda box: box.bottom, "y")):
        for members in line.values():
            members.sort(key=key)
            for first, second in zip(members, members[1:]):
                gap = (second.left - first.right) if edge == "x" else (second.bottom - first.top)
                if 0 <= gap < limit:
                    parent[root(first.p1)] = root(second.p1)
                    (close_x if edge == "x" else close_y).add(first.p1)
    clusters = {}
    for box in boxes:
        clusters.setdefault(root(box.p1), []).append(box.p1)
    found = []
    for points in clusters.values():
        columns = {point.x for point in points}
        rows = {point.y for point in points}
        if len(columns) > count and len(rows) > count and close_x & set(points) and close_y & set(points):
            found += points
    return found
