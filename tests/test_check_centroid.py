import math
import re

import klayout.db as db
import pytest

import shapes
from sukprim import checks, npnarray, pdk, testcells
from sukprim.checks import centroid

# the first prefix that a cell's name starts with gives its groups
EXPECTED = {
    "mirror_cc_p2x2x2": {"MOS G+REF+S", "MOS G+OUT1+S", "MOS G+OUT2+S"},
    "mirror_cc_": {"MOS REF+S", "MOS OUT+REF+S"},
    "pair_cc_": {"MOS DA+GA+S", "MOS DB+GB+S"},
    "cap_array_": {"MIM A", "MIM B"},
    "npn_array_": {"npn E1", "npn E2"},
}
ARRAYS = sorted(name for name in testcells.BUILDERS if name.startswith(tuple(EXPECTED)))


def run(capsys, *arguments):
    status = checks.main("centroid", centroid.check, [str(argument) for argument in arguments])
    return status, capsys.readouterr().out


def worst(out):
    return next(line.strip() for line in out.splitlines() if line.strip().startswith("worst"))


def group_names(out):
    return {line.strip().split(":")[0] for line in out.splitlines()[1:] if "centroid (" in line}


# shape lists

def test_one_grid_step_passes(tmp_path, capsys):
    status, out = run(capsys, shapes.build("centroid_mim_5nm", tmp_path))
    assert status == checks.PASS
    assert worst(out).startswith("worst 5.00 nm")


def test_two_grid_steps_fail(tmp_path, capsys):
    status, out = run(capsys, shapes.build("centroid_mim_10nm", tmp_path))
    assert status == checks.VIOLATION
    assert worst(out) == ("worst 10.00 nm (limit 5 nm) between MIM A at (35.0000, 5.0000) "
                          "and MIM B at (35.0100, 5.0000)")


@pytest.mark.parametrize("name", ["centroid_three_groups", "centroid_three_groups_reversed"])
def test_worst_pair_whatever_the_order(name, tmp_path, capsys):
    status, out = run(capsys, shapes.build(name, tmp_path))
    assert status == checks.VIOLATION
    assert group_names(out) == {"MIM A", "MIM B", "MIM C"}
    assert worst(out) == ("worst 40.00 nm (limit 5 nm) between MIM B at (55.0100, 5.0000) "
                          "and MIM C at (54.9700, 5.0000)")


def test_mos_groups_by_gate_and_diffusion_nets(tmp_path, capsys):
    status, out = run(capsys, shapes.build("centroid_mos", tmp_path))
    assert status == checks.PASS
    assert group_names(out) == {"MOS DA+GA+S", "MOS DB+GB+S"}
    assert worst(out).startswith("worst 0.00 nm")


def test_series_chain_is_one_device_of_its_group(tmp_path, capsys):
    status, out = run(capsys, shapes.build("centroid_chain", tmp_path))
    assert status == checks.PASS
    assert group_names(out) == {"MOS DA+GA+S", "MOS DB+GB+S"}
    assert "MOS DA+GA+S: 4 devices, centroid (13.0000, 1.0000)" in out
    assert worst(out).startswith("worst 0.00 nm")


def test_series_chains_apart_fail(tmp_path, capsys):
    status, out = run(capsys, shapes.build("centroid_chain_abab", tmp_path))
    assert status == checks.VIOLATION
    assert group_names(out) == {"MOS DA+GA+S", "MOS DB+GB+S"}
    assert worst(out) == ("worst 7000.00 nm (limit 5 nm) between MOS DA+GA+S at (9.5000, 1.0000) "
                          "and MOS DB+GB+S at (16.5000, 1.0000)")


def test_dummies_on_supply_are_left_out(tmp_path, capsys):
    status, out = run(capsys, shapes.build("centroid_dummies", tmp_path))
    assert status == checks.PASS
    assert group_names(out) == {"MIM A", "MIM B"}


def test_centroids_are_area_weighted(tmp_path, capsys):
    status, out = run(capsys, shapes.build("centroid_npn", tmp_path))
    assert status == checks.VIOLATION
    assert group_names(out) == {"npn E1", "npn E2"}

    # E2: 0.1 um2 at x = 5 um and 0.2 um2 at x = 16 um; E1 at x = 10 um, all at y = 10 um
    e2 = (0.1 * 5 + 0.2 * 16) / (0.1 + 0.2)
    expected = (e2 - 10) * 1000
    measured = float(re.match(r"worst ([0-9.]+) nm", worst(out)).group(1))
    assert measured == pytest.approx(expected, abs=0.01)


def test_unlabelled_nets_of_instances_stay_apart(tmp_path):
    layout, unit = checks.load(shapes.build("centroid_unit", tmp_path))
    top = layout.create_cell("two_units")
    for x in (0, 20000):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
    result = centroid.check(layout, top)
    assert not result.ok
    assert len(centroid.groups_of(layout, top)) == 2
    assert result.lines[-1].startswith("worst 20000.00 nm")


# inputs that can't be checked

def test_missing_file(tmp_path, capsys):
    status, out = run(capsys, tmp_path / "nothing.gds")
    assert status == checks.CANNOT_RUN and "no such file" in out


def test_garbled_layout(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    status, out = run(capsys, path)
    assert status == checks.CANNOT_RUN and "not a readable layout" in out


@pytest.mark.parametrize("name, message", [
    ("centroid_no_devices", "no device markers"),
    ("centroid_one_group", "1 matched group"),
])
def test_too_little_to_compare(name, message, tmp_path, capsys):
    status, out = run(capsys, shapes.build(name, tmp_path))
    assert status == checks.CANNOT_RUN and message in out


def test_unknown_cell(tmp_path, capsys):
    status, out = run(capsys, shapes.build("centroid_mim_5nm", tmp_path), "--cell", "nokit_cell")
    assert status == checks.CANNOT_RUN and "no cell named nokit_cell" in out


# real test cells

@pytest.mark.parametrize("name", ARRAYS)
def test_real_arrays_pass(name, tmp_path, capsys):
    layout, cell = testcells.build(name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    status, out = run(capsys, path)
    print(out)
    assert status == checks.PASS
    assert group_names(out) == next(groups for prefix, groups in EXPECTED.items() if name.startswith(prefix))

    # the PCells are sub-cells in the file; flattened, the same groups and centroids come out
    cell.flatten(True)
    flat = centroid.check(layout, cell)
    assert flat.ok and [f"    {line}" for line in flat.lines] == out.splitlines()[1:]


def lose_one(monkeypatch, pick):
    """npnarray.pattern with the side-2 unit that pick chooses drawn as a dummy; returns that unit's place."""
    original = npnarray.pattern
    lost = []

    def pattern(units, ratio):
        rows = original(units, ratio)
        place = pick(rows)
        rows[place[0]][place[1]] = "D"
        lost.append(place)
        return rows

    monkeypatch.setattr(npnarray, "pattern", pattern)
    return lost


def corner(rows):
    return 0, 0


def nearest_centre(rows):
    side = len(rows)
    places = [(r, c) for r, row in enumerate(rows) for c, tag in enumerate(row) if tag == "2"]
    return min(places, key=lambda place: (2 * place[0] - side + 1) ** 2 + (2 * place[1] - side + 1) ** 2)


@pytest.mark.parametrize("units, pick", [(4, corner), (16, corner), (16, nearest_centre), (25, corner),
                                         (25, nearest_centre)])
def test_lost_unit_of_side_2_fails(units, pick, monkeypatch):
    lost = lose_one(monkeypatch, pick)
    layout = pdk.new_layout()
    cell = layout.create_cell(f"npn_array_{units}x{8 * units}_lost")
    array = npnarray.npn_array(cell, units=units, ratio=8)
    assert array.pattern[lost[0][0]][lost[0][1]] == "D"
    result = centroid.check(layout, cell)
    print(f"{cell.name} without unit {lost[0]}: {result.lines[-1]}")
    assert not result.ok

    # Every unit has its emitter at the same place, so side 2 moves by the lost unit's offset from
    # the array's centre over the units left.
    centres = [box.center() for box in array.units.values()]
    centre_x = sum(point.x for point in centres) / len(centres)
    centre_y = sum(point.y for point in centres) / len(centres)
    place = array.units[lost[0]].center()
    expected = math.hypot(place.x - centre_x, place.y - centre_y) / (8 * units - 1)
    measured = float(re.match(r"worst ([0-9.]+) nm", result.lines[-1]).group(1))
    assert measured == pytest.approx(expected, abs=1)
