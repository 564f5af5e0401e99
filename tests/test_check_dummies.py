import klayout.db as db
import pytest

import shapes
from sukprim import bandgap, checks, pdk, testcells
from sukprim.checks import dummies

ARRAYS = sorted(name for name in testcells.BUILDERS if name.startswith(("mirror_cc_", "pair_cc_", "res_array_")))
BANDGAP_ARRAYS = ("bandgap_mirror", "bandgap_pair", "bandgap_res")


def run(capsys, *arguments):
    status = checks.main("dummies", dummies.check, [str(argument) for argument in arguments])
    return status, capsys.readouterr().out


def failures(out):
    return [line.strip() for line in out.splitlines() if "no dummy" in line]


# shape lists

def test_complete_row_passes(tmp_path, capsys):
    status, out = run(capsys, shapes.build("dummies_mos_row", tmp_path))
    assert status == checks.PASS
    assert out.splitlines() == ["dummies: PASS mos_row",
                                "    row 1 (MOS, y 0.000 to 2.000 um, 4 devices): dummies at both ends"]


@pytest.mark.parametrize("name, expected", [
    ("dummies_mos_no_left", "row 1 (MOS, y 0.000 to 2.000 um, 3 devices), left end: no dummy, "
                            "MOS at (6.500, 1.000) on DA, GA, S"),
    ("dummies_mos_no_right", "row 1 (MOS, y 0.000 to 2.000 um, 3 devices), right end: no dummy, "
                             "MOS at (11.500, 1.000) on DB, GB, S"),
    ("dummies_res_no_right", "row 1 (rppd, y 0.000 to 4.000 um, 3 devices), right end: no dummy, "
                             "rppd at (4.500, 2.000) on B_1, B_2"),
    # a gate tied apart from the rest is no dummy
    ("dummies_gate_apart", "row 1 (MOS, y 0.000 to 2.000 um, 4 devices), left end: no dummy, "
                           "MOS at (1.500, 1.000) on GA, VSS"),
])
def test_missing_end_dummy_fails(name, expected, tmp_path, capsys):
    status, out = run(capsys, shapes.build(name, tmp_path))
    assert status == checks.VIOLATION
    assert out.startswith("dummies: FAIL ")
    assert failures(out) == [expected]


def test_upper_row_is_named(tmp_path, capsys):
    status, out = run(capsys, shapes.build("dummies_two_rows", tmp_path))
    assert status == checks.VIOLATION
    assert "row 1 (MOS, y 0.000 to 2.000 um, 4 devices): dummies at both ends" in out
    found = failures(out)
    assert len(found) == 1
    assert found[0].startswith("row 2 (MOS, y 6.000 to 8.000 um, 3 devices), right end: no dummy, "
                               "MOS at (11.500, 7.000) on ")


def test_ends_whatever_the_order(tmp_path, capsys):
    forward = run(capsys, shapes.build("dummies_mos_no_left", tmp_path))
    backward = run(capsys, shapes.build("dummies_mos_no_left_reversed", tmp_path))
    assert forward[0] == backward[0] == checks.VIOLATION
    assert failures(forward[1]) == failures(backward[1])


@pytest.mark.parametrize("order", [1, -1])
def test_row_ends_are_least_and_greatest_x(order):
    # the ends go by the centre, and the wider markers reach further by their edges
    boxes = [db.Box(0, 0, 3000, 2000), db.Box(-500, 100, 4000, 1900), db.Box(9000, 0, 10000, 2000),
             db.Box(8000, 0, 10500, 2000)]
    found = [dummies.Device("MOS", box, {index: f"N{index}"}) for index, box in enumerate(boxes)][::order]
    (row,) = dummies.rows_of(found)
    (left_side, left), (right_side, right) = row.ends()
    assert (left_side, [device.box for device in left]) == ("left", [boxes[0]])
    assert (right_side, [device.box for device in right]) == ("right", [boxes[2]])


# markers that touch in y stay in two rows, and one grid step of overlap joins them; a resistor beside
# them is in a row of its own
@pytest.mark.parametrize("upper_bottom, expected", [
    (2000, [("MOS", 1), ("rppd", 1), ("MOS", 1)]),
    (1995, [("MOS", 2), ("rppd", 1)]),
])
def test_rows_join_where_markers_overlap(upper_bottom, expected):
    found = [dummies.Device("MOS", db.Box(0, 0, 1000, 2000), {1: "A"}),
             dummies.Device("MOS", db.Box(0, upper_bottom, 1000, upper_bottom + 2000), {2: "B"}),
             dummies.Device("rppd", db.Box(5000, 500, 6000, 2500), {3: "C"})]
    assert [(row.kind, len(row.members)) for row in dummies.rows_of(found)] == expected


def test_resistor_row_passes(tmp_path, capsys):
    status, out = run(capsys, shapes.build("dummies_res_row", tmp_path))
    assert status == checks.PASS
    assert "row 1 (rppd, y 0.000 to 4.000 um, 4 devices): dummies at both ends" in out


# inputs that can't be checked

def test_no_devices(tmp_path, capsys):
    status, out = run(capsys, shapes.build("dummies_no_devices", tmp_path))
    assert status == checks.CANNOT_RUN
    assert "no device markers (GatPoly over Activ, PolyRes)" in out


def test_resistor_with_one_head(tmp_path, capsys):
    status, out = run(capsys, shapes.build("dummies_res_one_head", tmp_path))
    assert status == checks.CANNOT_RUN
    assert "rppd at (4.500, 2.000) has 1 GatPoly head beside it, not 2" in out


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    status, out = run(capsys, path)
    assert status == checks.CANNOT_RUN and "not a readable layout" in out


def test_layout_without_cells(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    path = tmp_path / "no_cells.gds"
    layout.write(str(path))
    status, out = run(capsys, path)
    assert status == checks.CANNOT_RUN and "0 top cells" in out


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    status, out = run(capsys, path)
    assert status == checks.CANNOT_RUN and "not a readable layout" in out


def test_missing_file(tmp_path, capsys):
    status, out = run(capsys, tmp_path / "nothing.gds")
    assert status == checks.CANNOT_RUN and "no such file" in out


# real test cells

@pytest.mark.parametrize("name", ARRAYS)
def test_real_arrays_pass(name, tmp_path, capsys):
    status, out = run(capsys, shapes.gds_of_test_cell(name, tmp_path))
    print(out)
    assert status == checks.PASS
    rows = out.splitlines()[1:]
    assert rows and all(line.endswith("dummies at both ends") for line in rows)


def delete_end(cell, row, side):
    """Delete the PCell instance at one end of a row of instances (row 1 the lowest); the shapes drawn
    round it stay. Returns its bounding box."""
    instances = [instance for instance in cell.each_inst() if instance.cell.is_pcell_variant()]
    bottoms = sorted({instance.bbox().bottom for instance in instances})
    in_row = [instance for instance in instances if instance.bbox().bottom == bottoms[row - 1]]
    if side == "left":
        end = min(in_row, key=lambda instance: instance.bbox().left)
    else:
        end = max(in_row, key=lambda instance: instance.bbox().right)
    box = end.bbox()
    end.delete()
    return box


@pytest.mark.parametrize("name", ["pair_cc_n2x60", "pair_cc_n2x20_ring2000"])
@pytest.mark.parametrize("row, side", [(1, "left"), (2, "right")])
def test_pair_without_an_end_dummy_fails(name, row, side, tmp_path, capsys):
    layout, cell = testcells.build(name)
    shapes_before = sum(cell.shapes(index).size() for index in layout.layer_indexes())
    lost = delete_end(cell, row, side)
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) == shapes_before
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))

    status, out = run(capsys, path)
    print(out)
    assert status == checks.VIOLATION
    found = failures(out)
    assert len(found) == 1
    assert found[0].startswith(f"row {row} (MOS, ")
    assert f", {side} end: no dummy, MOS at " in found[0]
    other = 3 - row
    assert f"row {other} (MOS, " in out and out.count("dummies at both ends") == 1

    # the device named is the one next to the deleted dummy
    x = float(found[0].split(" MOS at (")[1].split(",")[0]) * 1000
    assert (x > lost.right) if side == "left" else (x < lost.left)


@pytest.fixture(scope="module")
def bandgap_gds(tmp_path_factory):
    layout = pdk.new_layout()
    bandgap.bandgap(layout.create_cell("bandgap"))
    path = tmp_path_factory.mktemp("bandgap") / "bandgap.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name", BANDGAP_ARRAYS)
def test_bandgap_arrays_pass(name, bandgap_gds, capsys):
    status, out = run(capsys, bandgap_gds, "--cell", name)
    print(out)
    assert status == checks.PASS
    assert out.splitlines()[0] == f"dummies: PASS {name}"
    assert len(out.splitlines()) == 3
