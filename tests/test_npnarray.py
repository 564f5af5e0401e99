import importlib.util

import pytest
import klayout.db as db

import layout_nets
import spice
from sukprim import npnarray, pdk, testcells

CELLS = {"npn_array_1x8": (1, 8), "npn_array_4x32": (4, 8), "npn_array_25x200": (25, 8)}


def draw(**sizes):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    arguments = dict(units=1, ratio=8)
    arguments.update(sizes)
    array = npnarray.npn_array(cell, **arguments)
    return layout, cell, array


def count(rows, tag):
    return sum(row.count(tag) for row in rows)


def centroid(rows, tag):
    places = [(r, c) for r, row in enumerate(rows) for c, value in enumerate(row) if value == tag]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


@pytest.mark.parametrize("sizes, parameter", [
    ({"units": 0}, "units"),
    ({"units": 2}, "units"),
    ({"units": 1.0}, "units"),
    ({"units": True}, "units"),
    ({"ratio": 0}, "ratio"),
    ({"ratio": 7}, "ratio"),
    ({"units": 9, "ratio": 3}, "ratio"),
    ({"units": 4, "ratio": 64}, "ratio"),
    ({"units": 1, "ratio": 226}, "ratio"),
    ({"ring_width_um": 0.515}, "width_um"),
])
def test_refused(sizes, parameter):
    with pytest.raises(ValueError, match=parameter):
        draw(**sizes)


# one step inside each bound above: the smallest side 1, the next square, the largest 16 by 16 and 15 by 15
# grids, and the narrowest ring
@pytest.mark.parametrize("sizes", [
    {"units": 1},
    {"units": 4},
    {"ratio": 2},
    {"units": 9, "ratio": 2},
    {"units": 4, "ratio": 63},
    {"units": 1, "ratio": 224},
    {"ring_width_um": 0.52},
])
def test_just_inside_draws(sizes):
    _, _, array = draw(**sizes)
    assert count(array.pattern, "1") == sizes.get("units", 1)
    assert count(array.pattern, "2") == sizes.get("units", 1) * sizes.get("ratio", 8)


def test_pattern():
    assert npnarray.pattern(1, 8) == [list("222"), list("212"), list("222")]
    rows = npnarray.pattern(4, 8)
    assert ["".join(row) for row in rows[2:4]] == ["221122"] * 2
    assert count(rows, "D") == 0


@pytest.mark.parametrize("units, ratio, side, dummies", [
    (1, 8, 3, 0), (4, 8, 6, 0), (16, 8, 12, 0), (25, 8, 15, 0), (1, 2, 3, 6), (4, 3, 4, 0), (1, 24, 5, 0),
    (4, 5, 6, 12),
])
def test_grid_and_dummies(units, ratio, side, dummies):
    rows = npnarray.pattern(units, ratio)
    assert len(rows) == side and all(len(row) == side for row in rows)
    assert count(rows, "D") == dummies


@pytest.mark.parametrize("units, ratio", [(1, 8), (4, 8), (16, 8), (1, 2), (4, 5), (9, 2)])
def test_both_sides_share_one_centre(units, ratio):
    rows = npnarray.pattern(units, ratio)
    middle = (len(rows) - 1) / 2
    assert centroid(rows, "1") == (middle, middle)
    assert centroid(rows, "2") == (middle, middle)


def test_side_two_takes_the_cells_nearest_the_centre():
    rows = npnarray.pattern(1, 2)
    assert ["".join(row) for row in rows] == ["D2D", "D1D", "D2D"]


def emitter_sums(layout, cell, array):
    """Summed emitter window centres and the count of each tag, from the drawn EmWind shapes."""
    windows = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "EmWind")))
    sums = {}
    for polygon in windows.each():
        centre = polygon.bbox().center()
        tag = next(array.pattern[r][c] for (r, c), box in array.units.items() if box.contains(centre))
        x, y, n = sums.get(tag, (0, 0, 0))
        sums[tag] = (x + centre.x, y + centre.y, n + 1)
    return sums


def test_drawn_emitters_share_one_centre():
    layout, cell, array = draw(units=4, ratio=8)
    sums = emitter_sums(layout, cell, array)
    (x1, y1, n1), (x2, y2, n2) = sums["1"], sums["2"]
    assert (n1, n2) == (4, 32)
    assert abs(x1 / n1 - x2 / n2) < 1 and abs(y1 / n1 - y2 / n2) < 1


def test_bandgap_array():
    layout = pdk.new_layout()
    cell = layout.create_cell("npn_array_25x200")
    array = testcells.BUILDERS["npn_array_25x200"](cell)
    rows = array.pattern

    # side 1 fills the centred 5 by 5 block, side 2 every other place
    assert len(rows) == 15 and all(len(row) == 15 for row in rows)
    for r, row in enumerate(rows):
        for c, tag in enumerate(row):
            assert tag == ("1" if 5 <= r < 10 and 5 <= c < 10 else "2")
    assert (count(rows, "1"), count(rows, "2"), count(rows, "D")) == (25, 200, 0)

    sums = emitter_sums(layout, cell, array)
    assert set(sums) == {"1", "2"}
    (x1, y1, n1), (x2, y2, n2) = sums["1"], sums["2"]
    assert (n1, n2) == (25, 200)
    assert abs(x1 / n1 - x2 / n2) < 1 and abs(y1 / n1 - y2 / n2) < 1

    # one Metal3 lane a row for each net, across the whole grid
    lanes = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal3")))
    assert lanes.count() == 15 * 4
    assert all(polygon.bbox().width() > array.units[(0, 14)].right - array.units[(0, 0)].left
               for polygon in lanes.each())
    assert sorted(array.ports) == ["C1", "C2", "E1", "E2", "VSS"]


@pytest.mark.parametrize("sizes", [{"units": 1, "ratio": 2}, {"units": 4, "ratio": 8, "diode": False}])
def test_every_unit_reaches_its_own_ports(sizes):
    layout, cell, array = draw(**sizes)
    _, unit = npnarray.device(layout)
    l2n, layers = layout_nets.extract(layout, cell, ["Metal1", "Via1", "Metal2", "Via2", "Metal3"],
                                      ["Metal1", "Metal2"])
    for (r, c), box in array.units.items():
        tag = array.pattern[r][c]
        shift = db.Vector(box.left - unit.box.left, box.bottom - unit.box.bottom)
        collector = layout_nets.net_at(l2n, layers["Metal1"], unit.collector.moved(shift).center(), layout.dbu)
        base = layout_nets.net_at(l2n, layers["Metal1"], unit.base.moved(shift).center(), layout.dbu)
        emitter = layout_nets.net_at(l2n, layers["Metal2"], unit.pad.moved(shift).center(), layout.dbu)
        if tag == "D":
            assert (collector, base, emitter) == ("VSS", "VSS", "VSS")
        else:
            diode = sizes.get("diode", True)
            assert (collector, base, emitter) == (f"C{tag}", f"C{tag}" if diode else f"B{tag}", f"E{tag}")


def test_ports():
    layout, cell, array = draw(units=1, ratio=8, diode=False)
    assert sorted(array.ports) == ["B1", "B2", "C1", "C2", "E1", "E2", "VSS"]
    texts = sorted(shape.text.string for shape in cell.shapes(pdk.layer(layout, "Metal2.text")).each())
    assert texts == ["B1", "B2", "C1", "C2", "E1", "E2"]


def test_schematics_hold_the_drawn_units():
    for name, (units, ratio) in CELLS.items():
        rows = npnarray.pattern(units, ratio)
        text = (spice.ROOT / "cells" / f"{name}.spice").read_text()
        assert text.count(" npn13G2 Nx=1") == len(rows) ** 2 - count(rows, "D")
        assert text.count(" C1 C1 E1 VSS npn13G2") == count(rows, "1")
        assert text.count(" C2 C2 E2 VSS npn13G2") == count(rows, "2")


def test_schematics_are_as_their_script_types_them():
    path = spice.ROOT / "cells" / "npn_array.py"
    script = importlib.util.spec_from_file_location("npn_array_script", path)
    module = importlib.util.module_from_spec(script)
    script.loader.exec_module(module)
    assert set(module.CELLS) == set(CELLS)
    for name, sizes in module.CELLS.items():
        assert (spice.ROOT / "cells" / f"{name}.spice").read_text() == module.netlist(name, *sizes)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_test_cells_build(name):
    layout, cell = testcells.build(name)
    instances = [i for i in cell.each_inst() if i.cell.name.startswith("npn13G2")]
    units, ratio = CELLS[name]
    assert len(instances) == len(npnarray.pattern(units, ratio)) ** 2
