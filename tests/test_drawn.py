"""Every test cell and block drawn on the kit's 5 nm grid and without a crowded contact or via array, and the
same at the ring widths and sizes that once drew off grid or crowded (primitives notes, Sizes probed outside CI)."""

import klayout.db as db
import pytest

import drawn
from sukprim import caparray, draw, guard_ring, mirror, npnarray, pair, pdk, resarray, row, testcells
from sukprim.__main__ import BLOCKS

CELLS = sorted(testcells.BUILDERS) + sorted(BLOCKS)
CUTS = ["Cont", "Via1", "Via2", "Via3", "Via4"]


def build(name):
    if name in BLOCKS:
        layout = pdk.new_layout()
        cell = layout.create_cell(name)
        BLOCKS[name](cell)
        return layout, cell
    return testcells.build(name)


@pytest.mark.parametrize("name", CELLS)
def test_test_cells_on_grid_and_uncrowded(name):
    layout, cell = build(name)
    assert drawn.off_grid(layout, cell) == []
    for cut in CUTS:
        assert drawn.crowded_arrays(layout, cell, cut) == [], cut


def ring(kind, width_um):
    layout = pdk.new_layout()
    cell = layout.create_cell("ring")
    guard_ring.guard_ring(cell, db.Box(0, 0, 8005, 5005), kind, width_um)
    return layout, cell


# the narrowest ring, odd counts of 5 nm steps, four and five contact rows either side of 1.66 um, and wider
@pytest.mark.parametrize("width_um", [0.52, 0.525, 0.53, 1.235, 1.65, 1.66, 2.0, 3.005])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_widths_on_grid_and_uncrowded(kind, width_um):
    layout, cell = ring(kind, width_um)
    assert drawn.off_grid(layout, cell) == []
    assert drawn.crowded_arrays(layout, cell, "Cont") == []
    pins = list(cell.shapes(pdk.layer(layout, "Metal1.pin")).each())
    assert len(pins) == 1 and pins[0].box.width() == draw.nm(width_um)


def test_five_contact_rows_keep_them_at_the_large_array_space_one_way():
    layout, cell = ring("p", 1.66)
    contacts = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Cont")))
    bottom = [box for box in (polygon.bbox() for polygon in contacts.each()) if box.top < 0]
    assert len({box.bottom for box in bottom}) == 5
    xs = sorted({box.left for box in bottom})
    assert min(b - a for a, b in zip(xs, xs[1:])) - draw.rule("Cnt_a") >= draw.rule("Cnt_b1")


@pytest.mark.parametrize("call", [
    lambda cell: mirror.mirror_cc(cell, "nmos", w_um=2.0, l_um=1.0, fingers=2, ratio=1, units=4, rows=1,
                                  ring_width_um=1.235),
    lambda cell: pair.pair_cc(cell, "nmos", w_um=10.0, l_um=1.0, fingers=20, halves=2, ring_width_um=2.0),
], ids=["mirror_ring_1235", "pair_20_fingers_ring_2000"])
def test_primitives_with_wide_or_odd_rings(call):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    call(cell)
    assert drawn.off_grid(layout, cell) == []
    assert drawn.crowded_arrays(layout, cell, "Cont") == []


# sizes an odd number of 5 nm steps in every generator, among them the calls that once drew off grid
ODD_SIZES = {
    "mirror_l1005": lambda cell: mirror.mirror_cc(cell, "nmos", w_um=2.0, l_um=1.005, fingers=2, ratio=1, units=4,
                                                  rows=1),
    "mirror_w2005_two_rows": lambda cell: mirror.mirror_cc(cell, "nmos", w_um=2.005, l_um=0.505, fingers=1, ratio=4,
                                                           units=2, rows=2),
    "mirror_pmos_l0505_outputs": lambda cell: mirror.mirror_cc(cell, "pmos", w_um=3.015, l_um=0.505, fingers=3,
                                                               ratio=1, units=2, rows=2, outputs=2, diode=False),
    "pair_l1005": lambda cell: pair.pair_cc(cell, "nmos", w_um=2.5, l_um=1.005, fingers=1, halves=2),
    "pair_pmos_w2505": lambda cell: pair.pair_cc(cell, "pmos", w_um=2.505, l_um=0.755, fingers=1, halves=4),
    "pair_stack_l2005": lambda cell: pair.pair_cc(cell, "nmos", w_um=6.03, l_um=2.005, fingers=6, halves=2, stack=3),
    "res_w1005": lambda cell: resarray.res_array(cell, w_um=1.005, l_um=4.0, groups=testcells.RES_2X4, rows=1),
    "res_w0555_two_rows": lambda cell: resarray.res_array(cell, w_um=0.555, l_um=4.0,
                                                          groups=(("A", 2, "series"), ("B", 2, "series")), rows=2),
    "res_l4005_parallel": lambda cell: resarray.res_array(cell, w_um=0.505, l_um=4.005,
                                                          groups=(("A", 2, "series"), ("B", 4, "parallel")), rows=2),
    "res_odd_group": lambda cell: resarray.res_array(cell, w_um=0.755, l_um=1.505,
                                                     groups=(("A", 3, "series"), ("B", 4, "series")), rows=1),
    "cap_9105": lambda cell: caparray.cap_array(cell, w_um=9.105, l_um=9.105, units=8, groups=2),
    "cap_5005_by_6005": lambda cell: caparray.cap_array(cell, w_um=5.005, l_um=6.005, units=4, groups=3),
    "npn_ring_0525": lambda cell: npnarray.npn_array(cell, units=1, ratio=8, ring_width_um=0.525),
    "device_row": lambda cell: row.device_row(cell, "nmos", [
        row.Device("XM1", 2.005, 1.005, 1, drain="D1", gate="G1", source="S"),
        row.Device("XM2", 4.01, 0.505, 2, drain="D2", gate="G2", source="S"),
        row.Device("XM3", 3.015, 2.005, 3, drain="D3", gate="G3", source="S", stack=3)]),
}


@pytest.mark.parametrize("name", sorted(ODD_SIZES))
def test_odd_sizes_on_grid(name):
    layout = pdk.new_layout()
    cell = layout.create_cell(name)
    ODD_SIZES[name](cell)
    assert drawn.off_grid(layout, cell) == []
    for cut in CUTS:
        assert drawn.crowded_arrays(layout, cell, cut) == [], cut


def cuts(rows, columns, pitch_x, pitch_y, cut="Cont"):
    layout = pdk.new_layout()
    cell = layout.create_cell("cuts")
    size = draw.rule(drawn.LARGE_ARRAYS[cut][1])
    for i in range(columns):
        for j in range(rows):
            x, y = i * pitch_x, j * pitch_y
            draw.rect(cell, drawn.LARGE_ARRAYS[cut][0], x, y, x + size, y + size)
    return layout, cell


@pytest.mark.parametrize("rows, columns, pitch_x, pitch_y, crowded", [
    (5, 5, 340, 340, True),        # five by five at Cnt.b
    (5, 5, 360, 340, False),       # Cnt.b1 across the columns
    (5, 5, 340, 360, False),       # Cnt.b1 across the rows
    (5, 5, 355, 355, True),        # 5 nm short of Cnt.b1 both ways
    (4, 5, 340, 340, False),       # four rows
    (5, 4, 340, 340, False),       # four columns
    (6, 9, 340, 340, True),
])
def test_crowded_contact_arrays_found(rows, columns, pitch_x, pitch_y, crowded):
    layout, cell = cuts(rows, columns, pitch_x, pitch_y)
    assert bool(drawn.crowded_arrays(layout, cell, "Cont")) is crowded


@pytest.mark.parametrize("rows, columns, pitch, crowded", [(4, 4, 410, True), (4, 4, 480, False), (3, 4, 410, False),
                                                           (4, 3, 410, False)])
def test_crowded_via_arrays_found(rows, columns, pitch, crowded):
    layout, cell = cuts(rows, columns, pitch, pitch if crowded else 410, "Via1")
    assert bool(drawn.crowded_arrays(layout, cell, "Via1")) is crowded


def test_off_grid_found():
    layout = pdk.new_layout()
    cell = layout.create_cell("grid")
    draw.rect(cell, "Metal1", 0, 0, 500, 500)
    assert drawn.off_grid(layout, cell) == []
    draw.rect(cell, "Metal2.pin", 1, 0, 501, 500)
    assert [name for name, _ in drawn.off_grid(layout, cell)] == ["Metal2.pin"] * 4


@pytest.mark.parametrize("cut, rows, columns", [("Cont", 5, 5), ("Cont", 4, 9), ("Cont", 9, 4), ("Via1", 4, 4),
                                                ("Via2", 3, 3)])
def test_cut_array_fills_without_crowding(cut, rows, columns):
    """A box that takes rows by columns cuts at the small space gets cuts that the large-array rule passes."""
    size = draw.rule(drawn.LARGE_ARRAYS[cut][1])
    space = draw.rule({"Cont": "Cnt_b", "Via1": "V1_b"}.get(cut, "Vn_b"))
    layout = pdk.new_layout()
    cell = layout.create_cell("fill")
    box = db.Box(0, 0, columns * size + (columns - 1) * space, rows * size + (rows - 1) * space)
    count = draw.cut_array(cell, cut, box)
    assert drawn.crowded_arrays(layout, cell, cut) == []
    nr = int(float(pdk.rules()[drawn.LARGE_ARRAYS[cut][3]]))
    if rows > nr and columns > nr:
        assert count < rows * columns
    else:
        assert count == rows * columns


def test_cut_array_widens_the_direction_that_keeps_more_cuts():
    """A long strip five rows high keeps its five rows and widens the columns, in both orientations."""
    size, space, large = draw.rule("Cnt_a"), draw.rule("Cnt_b"), draw.rule("Cnt_b1")
    high = 5 * size + 4 * space
    long = 40 * (size + space)
    for box, along in ((db.Box(0, 0, long, high), "x"), (db.Box(0, 0, high, long), "y")):
        layout = pdk.new_layout()
        cell = layout.create_cell("strip")
        draw.cut_array(cell, "Cont", box)
        placed = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Cont"))).each()]
        across = {b.bottom for b in placed} if along == "x" else {b.left for b in placed}
        steps = sorted({b.left for b in placed} if along == "x" else {b.bottom for b in placed})
        assert len(across) == 5
        assert steps[1] - steps[0] == size + large


@pytest.mark.parametrize("low, high, width, expected", [
    (0, 1000, 400, (300, 700)),          # even span and width: exactly centred
    (0, 1005, 400, (300, 700)),          # odd span: the half step rounds down
    (0, 1000, 215, (390, 605)),          # odd width
    (0, 1005, 215, (395, 610)),          # both odd: exactly centred on 502.5
    (-1005, 0, 400, (-705, -305)),       # below zero the half step rounds down too
    (15845, 15845, 400, (15645, 16045)),
])
def test_span_keeps_both_ends_on_grid(low, high, width, expected):
    assert draw.span(low, high, width) == expected
    assert all(end % draw.GRID == 0 for end in expected)


def test_span_refuses_a_width_off_the_grid():
    with pytest.raises(ValueError, match="5 nm"):
        draw.span(0, 1000, 402)


def test_centred_helpers_agree_with_span():
    box = db.Box(0, -5, 1005, 25550)
    assert draw.centre(box) == db.Point(500, 12770)
    assert draw.middle(0, 1005) == 500
    assert draw.centred_in(box, 400, 200) == db.Box(300, 12670, 700, 12870)
    assert draw.centred(500, 500, 215) == db.Box(390, 390, 605, 605)
