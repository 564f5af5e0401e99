import klayout.db as db
import pytest

from sukprim import mirror, mos, pair, pdk, row


@pytest.mark.parametrize("stack, expected", [
    (1, ["S", "D", "S", "D", "S", "D", "S"]),
    (2, ["S", None, "D", None, "S", None, "D"]),
    (3, ["S", None, None, "D", None, None, "S"]),
    (6, ["S", None, None, None, None, None, "D"]),
])
def test_strip_net(stack, expected):
    assert [mos.strip_net(k, stack, "S", "D") for k in range(7)] == expected


@pytest.mark.parametrize("stack, fingers", [(0, 2), (-1, 2), (2.0, 2), (True, 2), ("2", 2), (3, 2), (4, 6)])
def test_stack_refused(stack, fingers):
    with pytest.raises(ValueError, match="stack"):
        mos.check_stack(stack, fingers)


@pytest.mark.parametrize("stack, fingers", [(1, 1), (1, 5), (2, 2), (3, 6), (6, 6)])
def test_stack_just_inside(stack, fingers):
    mos.check_stack(stack, fingers)


@pytest.mark.parametrize("fingers, stack, sources, drains", [
    (4, 1, 3, 2), (4, 2, 2, 1), (4, 4, 1, 1), (6, 2, 2, 2), (6, 3, 2, 1), (6, 6, 1, 1),
])
def test_only_chain_ends_reach_the_rails(fingers, stack, sources, drains):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    active = mos.unit(cell, "nmos", 1000 * fingers, 500, fingers, 0, 0)
    dummy = mos.unit(cell, "nmos", 1000 * fingers, 500, fingers, active.active.right + 1000, 0)
    rails = {(0, "S"): 10000, (0, "OUT"): 11000}
    reach = mos.strips_to_rails(cell, [[("B", active), ("D", dummy)]], rails, {"B": "OUT"}, stack)
    strips = sorted(strip.center().x for strip in active.strips)
    assert reach[(0, "S")] == strips[0::2 * stack]
    assert reach[(0, "OUT")] == strips[stack::2 * stack]
    assert (len(reach[(0, "S")]), len(reach[(0, "OUT")])) == (sources, drains)


@pytest.mark.parametrize("draw_cell", [
    lambda cell: mirror.mirror_cc(cell, "nmos", w_um=0.3, l_um=0.13, fingers=2, stack=2, ratio=1, units=2),
    lambda cell: pair.pair_cc(cell, "pmos", w_um=0.45, l_um=0.13, fingers=3, stack=3, halves=2),
    lambda cell: row.device_row(cell, "nmos", [row.Device("X1", 0.6, 10.0, 4, "D", "G", "S", stack=4)]),
], ids=["mirror", "pair", "row"])
def test_inner_strips_of_short_fingers_reach_the_metal1_minimum_area(draw_cell):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    draw_cell(cell)
    metal = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal1"))).merged()
    minimum = round(float(pdk.rules()["M1_d"]) * 1e6)
    assert min(polygon.area() for polygon in metal.each()) >= minimum
