"""Matched resistor array: rppd units of one size side by side, groups nested about one centre, each
group's units joined in series or in parallel, a dummy at each row end and a substrate guard ring.

Units sit in point-symmetric pairs (one row mirrored about its middle, or two rows where the upper one is
the lower one turned by 180 degrees), so every group shares the array's centroid. The pairs nearest the
centre go to the group with the fewest units, and groups of equal size share their zone unit by unit.
Keeping a small group together keeps its links short: spread over the whole array, R1 of the bandgap
would gain about half a percent of wire.

Each row has a zone of Metal2 tracks above and below its units, one track per group. Every unit rises on
a Metal1 stub from each head to its group's track on that side, and a series chain links its units along
the tracks, turning from the lower to the upper side at every unit. In two rows the upper row faces the
lower one with its upper zone, and a chain passes between the rows on a short Metal3 jog there.
"""

from dataclasses import dataclass

import klayout.db as db

from . import draw, guard_ring, pdk
from .draw import rule

JOINS = ("series", "parallel")
STUB_WIDTH = 300
TRACK_WIDTH = 400
TRACK_SPACE = 400
ZONE_OFFSET = 600         # head edge to the centre of the nearest track
EDGE = 1500               # dummy to the end of the terminal tracks
JOG_WIDTH = 300           # Metal3 column of a series link between the rows
JOIN_PITCH = 1000         # Metal3 columns that join the parallel tracks of two rows


@dataclass
class Group:
    name: str
    units: int
    join: str


@dataclass
class Array:
    pattern: list         # rows of group names, bottom row first, dummies excluded
    units: dict           # (row, column) -> PolyRes box of the unit
    ports: dict           # port name -> labelled box


def unit_bounds():
    table = pdk.device_limits()
    return draw.nm(pdk.si_um(table["rppd_minW"])), draw.nm(pdk.si_um(table["rppd_minL"]))


def check_unit(w, l):
    w_min, l_min = unit_bounds()
    for name, value, low in (("w_um", w, w_min), ("l_um", l, l_min)):
        if value < low:
            raise ValueError(f"{name} must be at least the kit's rppd minimum of {low / 1000:g} um, got {value / 1000:g} um")


def check_groups(groups, rows):
    if rows not in (1, 2):
        raise ValueError(f"rows must be 1 or 2, got {rows!r}")
    if isinstance(groups, (str, bytes)) or len(groups) < 2:
        raise ValueError("groups must list at least two (name, units, join) entries")
    parsed = []
    for entry in groups:
        if len(entry) != 3:
            raise ValueError(f"groups entries are (name, units, join), got {entry!r}")
        name, units, join = entry
        if not isinstance(name, str) or not name.isidentifier() or name.upper() in guard_ring.KINDS.values():
            raise ValueError(f"groups: name must be an identifier other than a supply, got {name!r}")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise ValueError(f"groups: units of {name} must be an integer of at least 1, got {units!r}")
        if join not in JOINS:
            raise ValueError(f"groups: join of {name} must be one of {JOINS}, got {join!r}")
        parsed.append(Group(name, units, join))
    names = [group.name for group in parsed]
    if len(set(names)) != len(names):
        raise ValueError(f"groups: names must differ, got {names}")

    odd = [group.name for group in parsed if group.units % 2]
    if rows == 2 and odd:
        raise ValueError(f"groups: two rows take units in point-symmetric pairs, so every count must be even; "
                         f"{', '.join(odd)} is odd")
    if len(odd) > 1:
        raise ValueError(f"groups: only one group can take the centre of a row, but {', '.join(odd)} are odd, "
                         "so they can't share one centre")
    return parsed


def pattern(groups, rows=1):
    """Rows of group names, bottom row first. Slots pair up about the centre (the mirror of (row, column) is
    (rows - 1 - row, columns - 1 - column)); the pairs nearest the centre go to the smallest group, groups of
    one size take turns, and an odd group of one row also takes its middle."""
    parsed = check_groups(groups, rows)
    columns = sum(group.units for group in parsed) // rows
    grid = [[None] * columns for _ in range(rows)]

    # one row pairs each column with its mirror; two rows pair (0, c) with (1, columns - 1 - c), so both sides
    # of the centre are taken in turn, alternating which side goes first
    centre = (columns - 1) / 2
    distances = sorted({abs(column - centre) for column in range(columns)})
    pairs = []
    for step, distance in enumerate(distances):
        near = [column for column in range(columns) if abs(column - centre) == distance]
        if rows == 1:
            near = [column for column in near if column < columns - 1 - column]
        pairs += [(distance, column) for column in (near if step % 2 == 0 else near[::-1])]
    odd = [group for group in parsed if group.units % 2]
    if odd:
        middle = columns // 2
        grid[0][middle] = odd[0].name

    slots = iter(pairs)
    for size in sorted({group.units for group in parsed}):
        zone = [group for group in parsed if group.units == size]
        for turn in range(size // 2):
            for group in zone:
                _, column = next(slots)
                grid[0][column] = group.name
                grid[rows - 1][columns - 1 - column] = group.name
    return grid


def unit_geometry(variant):
    """PolyRes body and the two Metal1 heads (lower, upper) of the rppd PCell, in its own frame."""
    layout = variant.layout()
    body = variant.bbox_per_layer(pdk.layer(layout, "PolyRes"))
    heads = sorted((polygon.bbox() for polygon in db.Region(variant.begin_shapes_rec(pdk.layer(layout, "Metal1")))
                    .merged().each()), key=lambda box: box.bottom)
    poly = db.Region(variant.begin_shapes_rec(pdk.layer(layout, "GatPoly"))).merged()
    if body.empty() or len(heads) != 2 or poly.is_empty():
        raise pdk.KitError("the rppd PCell no longer draws one PolyRes body between two Metal1 heads")
    return body, heads, poly.bbox()


def res_array(cell, w_um=1.0, l_um=4.0, groups=(("A", 4, "series"), ("B", 4, "series")), rows=1,
              ring_width_um=None):
    """Draw the array into cell. Each group has ports NAME_1 and NAME_2 on Metal4 over its end units; a series
    chain runs from NAME_1 to NAME_2, and a parallel group has every unit between them. VSS is the ring, which
    also takes both heads of every dummy."""
    w = draw.length("w_um", w_um)
    l = draw.length("l_um", l_um)
    check_unit(w, l)
    grid = pattern(groups, rows)
    parsed = check_groups(groups, rows)
    guard_ring.ring_width("p", ring_width_um)
    layout = cell.layout()
    variant = pdk.pcell(layout, "rppd", w=pdk.um(w / 1000), l=pdk.um(l / 1000))
    body, heads, poly = unit_geometry(variant)
    columns = len(grid[0])

    pitch = draw.snap_up(max(poly.width() + rule("Gat_b"), max(head.width() for head in heads) + rule("M1_b")))
    track_pitch = TRACK_WIDTH + TRACK_SPACE
    index = {group.name: k for k, group in enumerate(parsed)}
    zone = ZONE_OFFSET + (len(parsed) - 1) * track_pitch + TRACK_WIDTH // 2

    # row frames: row 0 upright, row 1 turned over above it, upper zones facing each other
    lower_edge = heads[0].bottom - zone
    upper_edge = heads[1].top + zone + TRACK_SPACE // 2
    frames = [db.Trans(0, -lower_edge)]
    if rows == 2:
        frames.append(db.Trans(db.Trans.M0, 0, 2 * upper_edge - lower_edge))

    def track_y(side, group):
        offset = ZONE_OFFSET + index[group] * track_pitch
        return heads[0].bottom - offset if side == 0 else heads[1].top + offset

    def x_of(column):
        return (column + 1) * pitch + draw.middle(body.left, body.right) - body.left

    # units and dummies, the PCell's body at x = (column + 1) * pitch
    placed = {}
    for row in range(rows):
        for column in range(-1, columns + 1):
            shift = db.Trans(db.Vector((column + 1) * pitch - body.left, 0))
            trans = frames[row] * shift
            cell.insert(db.CellInstArray(variant.cell_index(), trans))
            placed[(row, column)] = trans
    left_edge = draw.middle(x_of(-2), x_of(-1)) - EDGE
    right_edge = draw.middle(x_of(columns), x_of(columns + 1)) + EDGE

    # stubs from both heads onto the tracks, with the via at the track
    for row in range(rows):
        for column in range(columns):
            group = grid[row][column]
            x = x_of(column)
            left, right = draw.span(x, x, STUB_WIDTH)
            for side, head in enumerate(heads):
                y = track_y(side, group)
                head_y = draw.centre(head).y
                stub = db.Box(left, min(head_y, y), right, max(head_y, y))
                draw.rect_box(cell, "Metal1", frames[row] * stub)
                via(cell, "Via1", frames[row] * db.Point(x, y))

    # links along the tracks: (row, side, group) -> [(x_from, x_to)]
    runs = {}
    ports = {}
    joins = []            # (group, side, x) of every Metal3 column between the rows
    crossings = []        # (group, side, (row, column) at each end) of every series link between the rows

    def run(row, side, group, start, end):
        runs.setdefault((row, side, group), []).append((min(start, end), max(start, end)))

    for group in parsed:
        name = group.name
        places = [[column for column in range(columns) if grid[row][column] == name] for row in range(rows)]
        if group.join == "parallel":
            reach = (1 + index[name]) * JOIN_PITCH if rows == 2 else 0
            for row in range(rows):
                xs = [x_of(column) for column in places[row]]
                run(row, 0, name, left_edge - reach if rows == 2 else min(xs), max(xs))
                run(row, 1, name, min(xs), right_edge + reach if rows == 2 else max(xs))
            if rows == 2:
                joins += [(name, 0, left_edge - reach), (name, 1, right_edge + reach)]
            ends = ((0, 0, places[0][0]), (0, 1, places[0][-1]))
        else:
            chain = [(0, column) for column in places[0]]
            if rows == 2:
                chain += [(1, column) for column in reversed(places[1])]
            # the first link's side is chosen so that the link between the rows falls on the facing side
            turn = len(places[0]) - 1
            first_side = 1 if rows == 1 or turn % 2 == 0 else 0
            for k in range(len(chain) - 1):
                side = first_side if k % 2 == 0 else 1 - first_side
                (row_a, column_a), (row_b, column_b) = chain[k], chain[k + 1]
                if row_a == row_b:
                    run(row_a, side, name, x_of(column_a), x_of(column_b))
                else:
                    crossings.append((name, side, chain[k], chain[k + 1]))
            start_side = 1 - first_side
            end_side = first_side if (len(chain) - 1) % 2 == 0 else start_side
            (start_row, start_column), (end_row, end_column) = chain[0], chain[-1]
            ends = ((start_row, start_side, start_column), (end_row, end_side, end_column))
        for number, (row, side, column) in enumerate(ends, start=1):
            ports[f"{name}_{number}"] = frames[row] * db.Point(x_of(column), track_y(side, name))

    # a series chain crosses between the rows on a Metal3 jog right of the group's last unit in both rows,
    # so clear of its other links, and moved on by whole pitches until it clears the ports' Metal3 pads and
    # the other jogs by the Metal3 space; between the rows it passes the facing tracks of every group
    pad = max(via_pad("Via2", "Metal3"), via_pad("Via3", "Metal3"))
    blocked = db.Region([draw.centred(point.x, point.y, pad) for point in ports.values()])
    for name, side, x in joins:
        blocked += jog_footprint(frames, track_y, name, side, x, pad)
    for name, side, (row_a, column_a), (row_b, column_b) in crossings:
        x = draw.middle(x_of(max(column_a, column_b)), x_of(max(column_a, column_b) + 1))
        while not (jog_footprint(frames, track_y, name, side, x, pad).sized(rule("Mn_b")) & blocked).is_empty():
            x += pitch
        blocked += jog_footprint(frames, track_y, name, side, x, pad)
        run(row_a, side, name, x_of(column_a), x)
        run(row_b, side, name, x_of(column_b), x)
        joins.append((name, side, x))
    for name, side, x in joins:
        join_rows(cell, frames, track_y, name, side, x)

    pad = via_pad("Via1", "Metal2")
    for (row, side, name), spans in runs.items():
        bottom, top = draw.span(track_y(side, name), track_y(side, name), TRACK_WIDTH)
        for start, end in spans:
            track = db.Box(draw.span(start, start, pad)[0], bottom, draw.span(end, end, pad)[1], top)
            draw.rect_box(cell, "Metal2", frames[row] * track)

    # dummies' heads out to the ring, which encloses everything drawn so far
    inner = cell.bbox().enlarged(guard_ring.CLEARANCE, guard_ring.CLEARANCE)
    for row in range(rows):
        for column, outward in ((-1, inner.left), (columns, inner.right)):
            for head in heads:
                box = placed[(row, column)] * head
                draw.rect(cell, "Metal1", outward, box.bottom, box.left if column < 0 else box.right, box.top)
    # ports on Metal4 straight over the end units' vias, so that a block reaches them from above whatever
    # the group's place; a run out to the array's side would add up to 0.3% to R1 of the bandgap
    labelled = {}
    for port, point in ports.items():
        via(cell, "Via2", point)
        pads = draw.via(cell, "Via3", point.x, point.y)
        draw.port(cell, "Metal4", port, pads["Metal4"])
        labelled[port] = pads["Metal4"]
    labelled["VSS"] = guard_ring.guard_ring(cell, inner, "p", ring_width_um)
    bodies = {(row, column): placed[(row, column)] * body for row in range(rows) for column in range(columns)}
    return Array(grid, bodies, labelled)


def join_ends(frames, track_y, name, side, x):
    """Points at x on the tracks of group name on side of the two rows."""
    return [frames[row] * db.Point(x, track_y(side, name)) for row in range(2)]


def join_column(ends, x):
    """Metal3 column at x between the two ends."""
    left, right = draw.span(x, x, JOG_WIDTH)
    return db.Box(left, min(p.y for p in ends), right, max(p.y for p in ends))


def join_rows(cell, frames, track_y, name, side, x):
    """Metal3 at x between the tracks of group name on side of the two rows."""
    ends = join_ends(frames, track_y, name, side, x)
    for point in ends:
        via(cell, "Via2", point)
    draw.rect_box(cell, "Metal3", join_column(ends, x))


def jog_footprint(frames, track_y, name, side, x, pad):
    """Metal3 that join_rows draws at x for group name on side: the column and a pad of side pad at each end."""
    ends = join_ends(frames, track_y, name, side, x)
    region = db.Region(join_column(ends, x))
    for point in ends:
        region += db.Region(draw.centred(point.x, point.y, pad))
    return region


def via_pad(cut, metal):
    """Side of the landing pad on metal that draw.via gives cut."""
    layout = db.Layout()
    cell = layout.create_cell("pad")
    pads = draw.via(cell, cut, 0, 0)
    return pads[metal].width()


def via(cell, cut, point):
    draw.via(cell, cut, point.x, point.y)
