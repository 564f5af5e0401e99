import importlib.util

import pytest
import klayout.db as db

import layout_nets
import spice
from sukprim import caparray, pdk, testcells

CELLS = ["cap_array_2x8", "cap_array_2x32", "cap_array_2x4"]


def draw(**sizes):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    arguments = dict(w_um=4.0, l_um=4.0, units=2, groups=2)
    arguments.update(sizes)
    array = caparray.cap_array(cell, **arguments)
    return layout, cell, array


def texts(layout, cell, layer_name):
    return sorted(shape.text.string for shape in cell.shapes(pdk.layer(layout, layer_name)).each())


def nets(layout, cell):
    """Connectivity of the top and bottom plates, named by the port labels."""
    return layout_nets.extract(layout, cell, ["Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"],
                               ["Metal5", "TopMetal1"])


def net_at(l2n, layer, box, dbu):
    return layout_nets.net_at(l2n, layer, box.center(), dbu)


def mim_by_group(layout, cell):
    """MIM area (um2) and perimeter (um) under the top plates of each port."""
    l2n, layers = nets(layout, cell)
    totals = {}
    mims = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "MIM"))).merged()
    for polygon in mims.each():
        name = net_at(l2n, layers["TopMetal1"], polygon.bbox(), layout.dbu)
        area, perimeter = totals.get(name, (0.0, 0.0))
        totals[name] = (area + polygon.area() * layout.dbu ** 2, perimeter + polygon.perimeter() * layout.dbu)
    return totals


@pytest.mark.parametrize("sizes, parameter", [
    ({"w_um": 1.135, "l_um": 9.0}, "w_um"),
    ({"l_um": 1.135, "w_um": 9.0}, "l_um"),
    ({"w_um": 2.525, "l_um": 2.525}, "fF"),
    ({"w_um": 75.005, "l_um": 75.0}, "w_um"),
    ({"w_um": 4.002}, "w_um"),
    ({"units": 52}, "units"),
    ({"units": 51}, "units"),
    ({"units": 7}, "units"),
    ({"units": 0}, "units"),
    ({"units": 2.0}, "units"),
    ({"groups": 1}, "groups"),
    ({"groups": 9}, "groups"),
    ({"groups": True}, "groups"),
])
def test_refused(sizes, parameter):
    with pytest.raises(ValueError, match=parameter):
        draw(**sizes)


@pytest.mark.parametrize("sizes", [
    {"w_um": 1.14, "l_um": 6.0},
    {"w_um": 6.0, "l_um": 1.14},
    {"w_um": 2.53, "l_um": 2.53},
    {"w_um": 75.0, "l_um": 75.0},
    {"units": 50},
    {"groups": 8},
    {"groups": 3, "units": 4},
])
def test_just_inside_draws(sizes):
    layout, cell, array = draw(**sizes)
    groups = sizes.get("groups", 2)
    assert texts(layout, cell, "TopMetal1.text") == list(caparray.NAMES[:groups])
    assert texts(layout, cell, "Metal5.text") == ["VSS"]


def test_smallest_unit_is_ten_femtofarads():
    assert caparray.unit_ff(2.53, 2.53) >= caparray.MIN_UNIT_FF > caparray.unit_ff(2.525, 2.525)
    # 1.5 fF/um2 and 0.04 fF/um from the kit: a 9.1 um unit is 124.2 + 1.46 fF
    assert caparray.unit_ff(9.1, 9.1) == pytest.approx(125.67, abs=0.01)


@pytest.mark.parametrize("total, shape", [(16, (4, 4)), (20, (4, 5)), (64, (8, 8)), (24, (4, 6)), (14, (2, 7)), (100, (10, 10))])
def test_grid_is_the_squarest(total, shape):
    assert caparray.grid_shape(2, total // 2) == shape


# (4, 6) and (6, 2) are dealt in turn, because the diagonal would give unequal groups there
@pytest.mark.parametrize("groups, units", [(2, 8), (2, 32), (2, 10), (2, 50), (3, 8), (4, 2), (3, 6), (5, 4),
                                           (4, 6), (6, 2)])
def test_pattern_shares_one_centre(groups, units):
    grid = caparray.pattern(groups, units)
    places = {g: [(r, c) for r, row in enumerate(grid) for c, item in enumerate(row) if item == g] for g in range(groups)}
    rows, columns = len(grid), len(grid[0])
    for g, cells in places.items():
        assert len(cells) == units
        assert sum(r for r, _ in cells) / units == pytest.approx((rows - 1) / 2)
        assert sum(c for _, c in cells) / units == pytest.approx((columns - 1) / 2)


def test_two_groups_make_a_checkerboard():
    grid = caparray.pattern(2, 8)
    assert grid == [[0, 1, 0, 1], [1, 0, 1, 0], [0, 1, 0, 1], [1, 0, 1, 0]]


def test_drawn_units_share_one_centre():
    layout, cell, array = draw(units=8, groups=2)
    centres = {}
    for (r, c), box in array.units.items():
        centres.setdefault(array.pattern[r][c], []).append(box.center())
    means = [(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points)) for points in centres.values()]
    assert means[0] == pytest.approx(means[1], abs=pdk.GRID_UM * 1000)


@pytest.mark.parametrize("groups, units", [(2, 8), (3, 4)])
def test_every_unit_reaches_its_own_port(groups, units):
    layout, cell, array = draw(units=units, groups=groups)
    l2n, layers = nets(layout, cell)
    for (r, c), box in array.units.items():
        assert net_at(l2n, layers["TopMetal1"], box, layout.dbu) == caparray.NAMES[array.pattern[r][c]]
    mims = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "MIM"))).merged()
    dummies = [polygon.bbox() for polygon in mims.each() if polygon.bbox() not in array.units.values()]
    assert len(dummies) == mims.count() - groups * units > 0
    assert {net_at(l2n, layers["TopMetal1"], box, layout.dbu) for box in dummies} == {"VSS"}


def test_groups_have_equal_wiring():
    layout, cell, array = draw(w_um=9.1, l_um=9.1, units=8, groups=2)
    l2n, layers = nets(layout, cell)
    wiring = {}
    for name in ("A", "B"):
        net = next(net for net in l2n.netlist().top_circuit().each_net() if net.name == name)
        wiring[name] = [l2n.shapes_of_net(net, layers[layer], True).area() for layer in ("TopMetal2", "TopMetal1")]
        wiring[name].append(l2n.shapes_of_net(net, layers["TopVia2"], True).count())
    assert wiring["A"] == wiring["B"]


def test_group_capacitance_against_drawn_area(tmp_path):
    # hand calculation: the kit's area and perimeter terms times what each port's plates cover
    area_term, perimeter_term = caparray.density()
    expected = {}
    for cell in CELLS:
        layout, top = testcells.build(cell)
        for name, (area, perimeter) in mim_by_group(layout, top).items():
            expected[(cell, name)] = area_term * area + perimeter_term * perimeter
    assert expected[("cap_array_2x8", "A")] == pytest.approx(8 * 125.67, rel=1e-3)

    figures = spice.run("benches/caparray.sp", CELLS, tmp_path)
    for cell in CELLS:
        suffix = cell.removeprefix("cap_array_")
        for name in ("A", "B"):
            measured = figures[f"cap_{name.lower()}_{suffix}_ff"][0]
            assert measured == pytest.approx(expected[(cell, name)], rel=2e-3)
    assert figures["ratio_err_pct"] == [pytest.approx(0, abs=1e-6)] * len(CELLS)


def test_bench_measures_each_group_on_its_own(tmp_path):
    unequal = spice.ROOT / "tests" / "cases" / "cap_array_2x8_unequal.spice"
    figures = spice.run("benches/caparray.sp", [unequal, "cap_array_2x32", "cap_array_2x4"], tmp_path)
    unit = caparray.unit_ff(9.1, 9.1)
    assert figures["cap_a_2x8_ff"][0] == pytest.approx(8 * unit, rel=2e-3)
    assert figures["cap_b_2x8_ff"][0] == pytest.approx(6 * unit, rel=2e-3)
    assert figures["ratio_err_pct"][0] == pytest.approx(100 * (8 / 6 - 1), rel=1e-3)


def test_missing_stand_in_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("benches/caparray.sp", [spice.ROOT / "tests" / "cases" / "no_such.spice"], tmp_path)


def test_schematics_are_as_their_script_types_them():
    script = importlib.util.spec_from_file_location("cap_array_script", spice.ROOT / "cells" / "cap_array.py")
    module = importlib.util.module_from_spec(script)
    script.loader.exec_module(module)
    for name, sizes in module.CELLS.items():
        assert (spice.ROOT / "cells" / f"{name}.spice").read_text() == module.netlist(name, *sizes)
