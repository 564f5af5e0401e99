import math

import pytest
import klayout.db as db

from sukprim import checks
from sukprim.checks import wide_metal


def test_other_database_unit_cannot_be_checked(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.0005
    cell = layout.create_cell("half_nm")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 2000))
    path = tmp_path / "half_nm.gds"
    layout.write(str(path))
    assert checks.main("wide_metal", wide_metal.check, [str(path)]) == checks.CANNOT_RUN
    assert "database unit 0.0005 um" in capsys.readouterr().out


def test_several_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    with pytest.raises(checks.CheckError, match="2 top cells"):
        checks.load(path)
    _, cell = checks.load(path, "two")
    assert cell.name == "two"


# a box 1 um wide at 20.99 um from a tie along x: its far edge lies 21.99 um away; at 5 um by 5 um
# from the tie's corner, the near corner of the second box lies sqrt(50) um away
@pytest.mark.parametrize("target, expected", [
    (db.Box(20990, 0, 21990, 1000), 21990 - 1000),
    (db.Box(6000, 6000, 6001, 6001), math.hypot(5000, 5000)),
])
def test_farthest_against_hand(target, expected):
    distance, _ = checks.farthest(db.Region(target), db.Region(db.Box(0, 0, 1000, 1000)), 10 ** 6)
    # exact along an axis, at most 1 / cos(pi / 128) long off it, never short
    assert expected <= distance <= math.ceil(expected / math.cos(math.pi / checks.CIRCLE_POINTS)) + 1


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_takes_the_worst_in_either_order(order):
    targets = [db.Box(3000, 0, 3100, 100), db.Box(-8000, 0, -7900, 100)][::order]
    distance, point = checks.farthest(db.Region(targets), db.Region(db.Box(0, 0, 100, 100)), 10 ** 6)
    assert distance == 8000
    assert point.x < 0


def test_farthest_refuses_past_its_ceiling():
    with pytest.raises(checks.CheckError, match="more than"):
        checks.farthest(db.Region(db.Box(50000, 0, 50100, 100)), db.Region(db.Box(0, 0, 100, 100)), 20000)
