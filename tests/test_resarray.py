import klayout.db as db
import pytest

import layout_nets
import spice
from sukprim import pdk, resarray, testcells
from sukprim.draw import rule

PAIR = (("A", 4, "series"), ("B", 4, "series"))


def draw(**sizes):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    arguments = dict(w_um=1.0, l_um=4.0, groups=PAIR, rows=1)
    arguments.update(sizes)
    array = resarray.res_array(cell, **arguments)
    return layout, cell, array


def texts(layout, cell, layer_name):
    return sorted(shape.text.string for shape in cell.shapes(pdk.layer(layout, layer_name)).each())


@pytest.mark.parametrize("sizes, parameter", [
    ({"w_um": 0.495}, "w_um"),
    ({"l_um": 0.495}, "l_um"),
    ({"w_um": 1.0025}, "w_um"),
    ({"l_um": 4.0025}, "l_um"),
    ({"groups": (("A", 0, "series"), ("B", 4, "series"))}, "units"),
    ({"groups": (("A", 2.0, "series"), ("B", 4, "series"))}, "units"),
    ({"groups": (("A", 4, "zigzag"), ("B", 4, "series"))}, "join"),
    ({"groups": (("VSS", 4, "series"), ("B", 4, "series"))}, "name"),
    ({"groups": (("A", 4, "series"), ("A", 4, "series"))}, "names"),
    ({"groups": (("A", 4, "series"),)}, "groups"),
    ({"groups": (("A", 4), ("B", 4))}, "groups"),
    ({"groups": (("A", 3, "series"), ("B", 3, "series"))}, "centre"),
    ({"groups": (("A", 2, "series"), ("B", 3, "series")), "rows": 2}, "even"),
    ({"rows": 3}, "rows"),
])
def test_refused(sizes, parameter):
    with pytest.raises(ValueError, match=parameter):
        draw(**sizes)


@pytest.mark.parametrize("sizes", [
    {"w_um": 0.5},
    {"l_um": 0.5},
    {"groups": (("A", 1, "series"), ("B", 2, "series"))},
    {"groups": (("A", 3, "series"), ("B", 2, "parallel"))},
    {"groups": (("A", 2, "series"), ("B", 2, "series")), "rows": 2},
    {"groups": (("A", 2, "parallel"), ("B", 4, "series"), ("C", 6, "parallel")), "rows": 2},
])
def test_just_inside_draws(sizes):
    _, _, array = draw(**sizes)
    groups = sizes.get("groups", PAIR)
    assert sum(row.count(name) for row in array.pattern for name, _, _ in groups) == sum(g[1] for g in groups)


def centroid(grid, name):
    places = [(r, c) for r, row in enumerate(grid) for c, item in enumerate(row) if item == name]
    return sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places)


@pytest.mark.parametrize("groups, rows", [
    (PAIR, 1),
    ((("A", 5, "series"), ("B", 2, "series"), ("C", 8, "series")), 1),
    (testcells.RES_BANDGAP, 2),
    ((("A", 2, "series"), ("B", 6, "series"), ("C", 6, "series")), 2),
])
def test_groups_share_the_centre(groups, rows):
    grid = resarray.pattern(groups, rows)
    centre = ((rows - 1) / 2, (len(grid[0]) - 1) / 2)
    for name, units, _ in groups:
        assert sum(row.count(name) for row in grid) == units
        assert centroid(grid, name) == pytest.approx(centre)


def test_smallest_group_takes_the_middle_and_equal_groups_alternate():
    grid = resarray.pattern((("A", 4, "series"), ("B", 2, "series"), ("C", 4, "series")), 1)
    assert grid == [list("CACABBACAC")]
    grid = resarray.pattern((("B", 2, "series"), ("A", 4, "series"), ("C", 4, "series")), 1)
    assert grid == [list("CACABBACAC")]
    grid = resarray.pattern((("A", 4, "series"), ("C", 4, "series"), ("B", 2, "series")), 1)
    assert grid == [list("CACABBACAC")]
    assert resarray.pattern(PAIR, 1) == [list("BABAABAB")]


def test_ports_are_labelled():
    layout, cell, array = draw(groups=(("A", 3, "series"), ("B", 2, "parallel")))
    assert texts(layout, cell, "Metal4.text") == ["A_1", "A_2", "B_1", "B_2"]
    assert texts(layout, cell, "Metal1.text") == ["VSS"]
    assert sorted(array.ports) == ["A_1", "A_2", "B_1", "B_2", "VSS"]


def unit_ohm(w_nm, l_nm):
    """rppd as the kit's model writes it: sheet over the drawn length and the widened width, and a head term at
    each end."""
    table = pdk.device_limits()
    sheet = float(table["rppdG2_rspec"])
    widening = pdk.si(table["rppdG2_lwd"])
    head = float(table["rppd_rzspec"]) / (w_nm * 1e-9)
    return sheet * (l_nm * 1e-9) / (w_nm * 1e-9 + widening) + 2 * head


def test_group_resistances_against_the_drawn_squares(tmp_path):
    """Each group of res_array_bandgap as drawn (squares and heads of its units) against the bench on the
    schematics at tt, 27 C."""
    layout, cell = testcells.build("res_array_bandgap")
    array = resarray.res_array(layout.create_cell("again"), w_um=1.0, l_um=3.865, groups=testcells.RES_BANDGAP, rows=2)
    drawn = {}
    for (row, column), body in array.units.items():
        name = array.pattern[row][column]
        drawn[name] = drawn.get(name, 0.0) + unit_ohm(body.width(), body.height())
    figures = spice.run("benches/resarray.sp", ["res_array_2x4", "res_array_bandgap"], tmp_path)
    simulated = {"R1": figures["r1_bg"][0], "R2A": figures["r2a_bg"][0], "R2B": figures["r2b_bg"][0],
                 "R3": figures["r3_bg"][0]}
    for name, value in simulated.items():
        assert value == pytest.approx(drawn[name], rel=0.01), name
    assert drawn["R1"] == pytest.approx(48 * unit_ohm(1000, 3865))


STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
# two rows, where a series chain crosses between the rows past a parallel group's port; its jog once met that port's pad
CROSSING = [(("A", 2, "series"), ("B", 2, "parallel")), (("A", 2, "series"), ("B", 4, "parallel")),
            (("A", 2, "parallel"), ("B", 4, "series"), ("C", 4, "series"))]


@pytest.mark.parametrize("groups", CROSSING, ids=["A2s_B2p", "A2s_B4p", "A2p_B4s_C4s"])
@pytest.mark.parametrize("w_um", [0.5, 0.55, 0.6, 0.75, 0.9, 0.95, 1.0])
def test_two_rows_keep_groups_apart(w_um, groups):
    """Every port on a net of its own through Metal1 to Metal4, as many nets as the groups have nodes (a series
    group of n units n + 1, a parallel group 2, and VSS), and the Metal3 of the jogs and ports at least the
    kit's Metal3 space apart, over the unit widths that once shorted or crowded a jog against a port."""
    layout, cell, array = draw(w_um=w_um, l_um=2.0, groups=groups, rows=2)
    l2n, layers = layout_nets.extract(layout, cell, STACK, ["Metal4"])
    nets = {name: layout_nets.net_at(l2n, layers["Metal4"], box.center(), layout.dbu)
            for name, box in array.ports.items() if name != "VSS"}
    assert sorted(nets) == sorted(nets.values())
    nodes = sum(units + 1 if join == "series" else 2 for _, units, join in groups) + 1
    assert len(list(l2n.netlist().circuit_by_name(cell.name).each_net())) == nodes
    metal3 = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal3"))).merged()
    assert metal3.space_check(rule("Mn_b")).is_empty()
