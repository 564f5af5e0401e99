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
    ({"outputs": 0}, "outputs"),
    ({"outputs": 1.5}, "outputs"),
    ({"outputs": True}, "outputs"),
    ({"outputs": 9}, "outputs"),
    ({"units": 1, "ratio": 1, "outputs": 2, "rows": 1}, "outputs"),
    ({"units": 1, "ratio": 2, "outputs": 2, "rows": 2}, "units"),
    ({"diode": 0}, "diode"),
    ({"fingers": 2, "w_um": 2.0, "stack": 0}, "stack"),
    ({"fingers": 2, "w_um": 2.0, "stack": 2.0}, "stack"),
    ({"fingers": 2, "w_um": 2.0, "stack": True}, "stack"),
    ({"fingers": 2, "w_um": 2.0, "stack": 3}, "stack"),
    ({"fingers": 4, "w_um": 4.0, "stack": 3}, "stack"),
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
    {"fingers": 2, "w_um": 2.0, "stack": 1},
    {"fingers": 2, "w_um": 2.0, "stack": 2},
    {"fingers": 6, "w_um": 6.0, "stack": 3},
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


# pattern of every two-group test cell; the layouts of these cells follow from the pattern and the column
# places below. Equal groups keep the interleave they had before outputs came in, and a smaller reference
# sits at the centre (mirror_cc_n2x8 and mirror_cc_n2x6 had it at the row ends before).
@pytest.mark.parametrize("ratio, units, rows, expected", [
    (1, 4, 1, ["BABAABAB"]),
    (1, 8, 2, ["ABABABAB", "BABABABA"]),
    (4, 2, 2, ["BBABB", "BBABB"]),
    (3, 2, 2, ["BABB", "BBAB"]),
    (2, 1, 1, ["BAB"]),
    (4, 2, 1, ["BBBBAABBBB"]),
])
def test_two_group_patterns(ratio, units, rows, expected):
    assert ["".join(row) for row in mirror.pattern(ratio, units, rows)] == expected


def distance(rows_of, row, column):
    """Distance of a slot from the array's centre, in slots (squared, doubled to stay whole)."""
    return (2 * row - len(rows_of) + 1) ** 2 + (2 * column - len(rows_of[0]) + 1) ** 2


@pytest.mark.parametrize("ratio, units, rows, outputs", [
    (4, 2, 2, 1), (4, 2, 1, 1), (3, 2, 2, 1), (2, 4, 2, 1), (4, 4, 1, 1), (8, 2, 2, 1), (2, 2, 2, 2), (2, 1, 1, 3),
    (3, 2, 2, 8), (2, 3, 1, 1), (5, 2, 1, 1),
])
def test_smaller_reference_sits_nearest_the_centre(ratio, units, rows, outputs):
    rows_of = mirror.pattern(ratio, units, rows, outputs)
    places = [(tag, distance(rows_of, r, c)) for r, row in enumerate(rows_of) for c, tag in enumerate(row)]
    farthest_reference = max(d for tag, d in places if tag == "A")
    nearest_output = min(d for tag, d in places if tag != "A")
    assert farthest_reference <= nearest_output
    for tag in "A" + mirror.OUTPUT_TAGS[:outputs]:
        assert centroid(rows_of, tag) == pytest.approx(centroid(rows_of, "A"))
    assert rows_of[0][0] != "A" and rows_of[0][-1] != "A"


def test_one_output_spreads_as_interleave():
    for first in range(9):
        for second in range(1, 9):
            assert mirror.spread(first, second, "B") == mirror.interleave(first, second)


def test_one_output_columns_stay():
    for count in range(3, 24):
        gaps = [100 * k for k in range(count)]
        assert mirror.columns(gaps, ["OUT"]) == {"REF": gaps[0], "OUT": gaps[-1], "S": gaps[count // 2]}


def test_columns_take_distinct_gaps():
    assert mirror.columns([0, 1, 2, 3], ["OUT1", "OUT2"]) == {"REF": 0, "OUT1": 1, "OUT2": 3, "S": 2}
    picked = mirror.columns(list(range(9)), ["OUT1", "OUT2", "OUT3"])
    assert len(set(picked.values())) == 5 and picked["OUT3"] == 8


def test_too_few_column_gaps_refused():
    # no count that check_counts lets through comes short, so the guard is tried on its own
    with pytest.raises(ValueError, match="outputs"):
        mirror.columns([0, 1, 2, 3], ["OUT1", "OUT2", "OUT3"])


@pytest.mark.parametrize("ratio, units, rows, outputs", [
    (1, 2, 2, 2), (1, 2, 2, 3), (1, 4, 2, 2), (2, 2, 2, 2), (1, 2, 1, 2), (2, 1, 1, 3), (1, 4, 1, 4), (3, 2, 2, 8),
])
def test_output_groups_share_one_centre(ratio, units, rows, outputs):
    rows_of = mirror.pattern(ratio, units, rows, outputs)
    flat = [tag for row in rows_of for tag in row]
    tags = mirror.OUTPUT_TAGS[:outputs]
    assert "D" not in flat
    assert flat.count("A") == units
    for tag in tags:
        assert flat.count(tag) == ratio * units
        assert centroid(rows_of, tag) == pytest.approx(centroid(rows_of, "A"))
    assert len(flat) == units * (1 + ratio * outputs)


def test_bandgap_form_ports():
    layout, cell = draw(device="pmos", w_um=2.0, l_um=1.0, fingers=2, units=2, rows=2, outputs=2, diode=False)
    assert texts(layout, cell, "Metal2.text") == ["OUT1", "OUT2", "REF", "S"]
    assert texts(layout, cell, "Metal1.text") == ["G", "VDD"]


@pytest.mark.parametrize("sizes", [
    {"outputs": 8, "units": 2},
    {"outputs": 2, "units": 1, "ratio": 2},
    {"outputs": 2, "units": 2, "rows": 2},
])
def test_outputs_just_inside_draw(sizes):
    layout, cell = draw(**sizes)
    outputs = sizes["outputs"]
    assert texts(layout, cell, "Metal2.text") == sorted([f"OUT{k + 1}" for k in range(outputs)] + ["REF", "S"])


@pytest.mark.parametrize("rows", [1, 2])
def test_diode_with_more_outputs_draws(rows):
    layout, cell = draw(units=2, outputs=3, rows=rows)
    devices = [child for child in cell.each_inst() if child.cell.name.startswith("nmos")]
    assert len(devices) == 2 * 4 + 2 * rows
    assert texts(layout, cell, "Metal2.text") == ["OUT1", "OUT2", "OUT3", "REF", "S"]
    assert texts(layout, cell, "Metal1.text") == ["VSS"]


def test_gate_port_only_without_diode():
    layout, cell = draw(diode=False)
    assert texts(layout, cell, "Metal1.text") == ["G", "VSS"]
    assert texts(layout, cell, "Metal2.text") == ["OUT", "REF", "S"]
    layout, cell = draw(diode=True)
    assert texts(layout, cell, "Metal1.text") == ["VSS"]

