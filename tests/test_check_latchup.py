import math
import re

import pytest

import shapes
from sukprim import checks, testcells
from sukprim.checks import latchup

WORST = re.compile(r"worst N\+ to substrate tie ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\)")
REAL = sorted(name for name in testcells.BUILDERS
              if name.startswith(("guard_ring_", "mirror_cc_", "pair_cc_", "npn_array_")))


def judge(name, folder):
    layout, cell = checks.load(shapes.build(name, folder))
    return latchup.check(layout, cell)


def worst(result):
    found = [match for match in map(WORST.search, result.lines) if match]
    assert len(found) == 1, result.lines
    distance, x, y = (float(value) for value in found[0].groups())
    return distance, (x, y)


def status(*argv):
    return checks.main("latchup", latchup.check, [str(value) for value in argv])


@pytest.mark.parametrize("name, distance, ok", [
    ("lu_inside", 19.99, True),
    ("lu_past", 20.01, False),
])
def test_limit(name, distance, ok, tmp_path):
    result = judge(name, tmp_path)
    assert result.ok is ok
    assert worst(result)[0] == pytest.approx(distance, abs=1e-6)


def test_diagonal_against_hand(tmp_path):
    # far corner of the N+ box (13, 12) to the near corner of the tap (1, 1)
    expected = math.hypot(13 - 1, 12 - 1)
    distance, point = worst(judge("lu_diagonal", tmp_path))
    assert distance == pytest.approx(expected, abs=0.01)
    assert point == pytest.approx((13, 12), abs=0.01)


def test_worst_of_two_in_either_order(tmp_path):
    found = [worst(judge(name, tmp_path)) for name in ("lu_two_near_first", "lu_two_far_first")]
    assert found == [(16.0, (-16.0, 0.5))] * 2


@pytest.mark.parametrize("name, expected, text", [
    ("lu_inside", 0, "worst N+"),
    ("lu_no_nplus", 0, "no N+ area outside NWell"),
    ("lu_past", 1, "worst N+"),
    ("lu_far", 1, "more than 40 um away"),
    ("lu_no_tie", 1, "no substrate tie"),
    ("lu_bare_tie", 1, "without Cont"),
    ("lu_no_activ", 2, "no shapes on layer Activ"),
])
def test_command_line(name, expected, text, tmp_path, capsys):
    assert status(shapes.build(name, tmp_path)) == expected
    assert text in capsys.readouterr().out


def test_cannot_run(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert status(tmp_path / "missing.gds") == 2
    assert status(garbled) == 2
    assert status(shapes.build("lu_inside", tmp_path), "--cell", "nosuch") == 2
    assert capsys.readouterr().out.count("CANNOT RUN") == 3


@pytest.mark.parametrize("name", REAL)
def test_real_cell_passes(name, tmp_path):
    assert status(shapes.gds_of_test_cell(name, tmp_path)) == 0
