import pytest
import klayout.db as db

from sukprim import mirror, pdk


def draw(**sizes):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    arguments = dict(device="nmos", w_um=1.0, l_um=0.5, fingers=1, ratio=1, units=2, rows=1)
    arguments.update(sizes)
    mirror.mirror_cc(cell, **arguments)
    return layout, cell


def texts(layout, cell, layer_name):
    return sorted(shape.text.string for shape in cell.shapes(pdk.layer(layout, layer_name)).each())


def centroid(rows, tag):
    places = [(r, c) for r, row in enumerate(rows) for c, item in enumerate(row) if item == tag]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


@pytest.mark.parametrize("sizes, parameter", [
    ({"w_um": 0.145}, "w_um"),
    ({"l_um": 0.125}, "l_um"),
    ({"w_um": 1.002}, "w_um"),
    ({"l_um": 0.502}, "l_um"),
    ({"w_um": 10.005}, "w_um"),
    ({"l_um": 10.005}, "l_um"),
    ({"w_um": 0.155}, "w_um"),
    ({"w_um": 0.59, "fingers": 2}, "w_um"),
    ({"w_um": 1.0, "fingers": 3}, "w_um"),
    ({"fingers": 0}, "fingers"),
    ({"ratio": 0}, "ratio"),
    ({"ratio": 1.5}, "ratio"),
    ({"units": 0}, "units"),
    ({"units": 1, "ratio": 1, "rows": 1}, "units"),
    ({"units": 1, "ratio": 3, "rows": 1}, "units"),
    ({"units": 1, "ratio": 2, "rows": 2}, "units"),
    ({"units": 2, "ratio": 1, "rows": 3}, "rows"),
    ({"device": "nokit_nmos"}, "device"),
    ({"ring_width_um": 0.515}, "width_um"),
])
def test_refused(sizes, parameter):
    with pytest.raises(ValueError, match=parameter):
        draw(**sizes)


@pytest.mark.parametrize("sizes", [
    {"w_um": 0.15},
    {"l_um": 0.13},
    {"w_um": 10.0},
    {"l_um": 10.0},
    {"w_um": 0.16},
    {"w_um": 0.6, "fingers": 2},
    {"w_um": 0.3},
    {"w_um": 0.305},
    {"units": 1, "ratio": 2, "rows": 1},
    {"units": 2, "ratio": 1, "rows": 2},
    {"ring_width_um": 0.52},
    {"device": "pmos", "units": 2, "ratio": 3, "rows": 2},
])
def test_just_inside_draws(sizes):
    layout, cell = draw(**sizes)
    assert sorted(set(texts(layout, cell, "Metal2.text"))) == ["OUT", "REF", "S"]


def test_ports_and_units():
    layout, cell = draw(units=4, ratio=1, fingers=2, w_um=2.0, l_um=1.0)
    devices = [child for child in cell.each_inst() if child.cell.name.startswith("nmos")]
    assert len(devices) == 4 + 4 + 2
    assert texts(layout, cell, "Metal1.text") == ["VSS"]
    assert texts(layout, cell, "Metal2.text") == ["OUT", "REF", "S"]


def test_pmos_ring_is_vdd():
    layout, cell = draw(device="pmos")
    assert texts(layout, cell, "Metal1.text") == ["VDD"]


@pytest.mark.parametrize("ratio, units, rows", [
    (1, 4, 1), (1, 8, 2), (4, 2, 2), (4, 1, 1), (3, 2, 1), (2, 1, 1), (1, 2, 2),
])
def test_pattern_shares_one_centre(ratio, units, rows):
    rows_of = mirror.pattern(ratio, units, rows)
    flat = [tag for row in rows_of for tag in row]
    assert flat.count("A") == units and flat.count("B") == ratio * units
    assert centroid(rows_of, "A") == pytest.approx(centroid(rows_of, "B"))


def test_interleave_takes_larger_group_in_both_orders():
    assert mirror.interleave(3, 5).count("A") == 3
    assert mirror.interleave(5, 3).count("A") == 5
    assert mirror.interleave(2, 6) == ["B", "B", "B", "A", "B", "B", "B", "A"]
    assert mirror.interleave(6, 2) == ["A", "A", "A", "B", "A", "A", "A", "B"]


def test_two_rows_cross():
    top, bottom = mirror.pattern(1, 4, 2)
    assert bottom == top[::-1]
    assert top != bottom


@pytest.mark.parametrize("sizes", [
    {"w_um": 0.32, "l_um": 0.13, "fingers": 2, "units": 2, "ratio": 3, "rows": 2},
    {"w_um": 0.15, "l_um": 0.13, "device": "pmos", "units": 1, "ratio": 2},
    {"w_um": 2.0, "l_um": 1.0, "fingers": 2, "units": 4},
])
def test_gate_metal_keeps_its_space(sizes):
    # narrow fingers get strips that overhang Activ; the gate bar's Metal1 must still clear them
    layout, cell = draw(**sizes)
    metal = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal1"))).merged()
    assert metal.space_check(round(pdk.rules()["M1_b"] * 1000)).count() == 0
