import math
import re

import pytest

import shapes
from sukprim import checks, testcells
from sukprim.checks import wide_metal

MEASURED = re.compile(r"^(\S+): ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\)")
METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]


def judge(name, folder):
    layout, cell = checks.load(shapes.build(name, folder))
    return wide_metal.check(layout, cell)


def measured(result):
    """Rule name to (space, (x, y)) for every rule that found a space."""
    found = {}
    for match in filter(None, map(MEASURED.match, result.lines)):
        rule, space, x, y = match.groups()
        found[rule] = (float(space), (float(x), float(y)))
    return found


def spaces(result):
    return {rule: space for rule, (space, _) in measured(result).items()}


def status(*argv):
    return checks.main("wide_metal", wide_metal.check, [str(value) for value in argv])


@pytest.mark.parametrize("name, expected, ok", [
    ("wm_m1_0219", {"M1.e": 0.219}, False),
    ("wm_m1_0221", {"M1.e": 0.221}, True),
    ("wm_mn_0239", {f"M{n}.e": 0.239 for n in range(2, 6)}, False),
    ("wm_mn_0241", {f"M{n}.e": 0.241 for n in range(2, 6)}, True),
    ("wm_wide_0590", {"M1.f": 0.59, "M3.f": 0.59}, False),
    ("wm_wide_0610", {"M1.f": 0.61, "M3.f": 0.61}, True),
    ("wm_tm2_4990", {"TM2.bR": 4.99}, False),
    ("wm_tm2_5010", {"TM2.bR": 5.01}, True),
    ("wm_short_run", {}, True),
    ("wm_width_300", {}, True),
    ("wm_width_301", {"M1.e": 0.2}, False),
    ("wm_notch", {"M1.e": 0.2}, False),
    ("wm_two_wide", {"M1.e": 0.2}, False),
    ("wm_overlap", {}, True),
])
def test_limit(name, expected, ok, tmp_path):
    result = judge(name, tmp_path)
    assert result.ok is ok
    assert spaces(result) == pytest.approx(expected, abs=1e-6)


def test_diagonal_against_hand(tmp_path):
    # 45 degree bands 0.4 um apart measured along y
    expected = 0.4 / math.sqrt(2)
    assert spaces(judge("wm_diagonal", tmp_path))["M1.e"] == pytest.approx(expected, abs=0.01)


def test_worst_of_two_in_either_order(tmp_path):
    found = [measured(judge(name, tmp_path))["M1.e"] for name in ("wm_two_near_first", "wm_two_far_first")]
    assert found == [(0.23, (5.0, 1.115))] * 2


def test_missing_layers_are_named(tmp_path):
    lines = judge("wm_m1_0221", tmp_path).lines
    for metal in METALS:
        number = metal[-1]
        assert f"{metal}: not in the cell, M{number}.e, M{number}.f not judged" in lines
    assert "TopMetal2: not in the cell, TM2.bR not judged" in lines
    assert "TopMetal1: no wide-metal spacing rule" in judge("wm_top_metal1", tmp_path).lines


# The run is taken edge by edge, as in the kit's deck, so a 5 nm jog in the neighbour splits its
# 1.6 um at 0.2 um into two runs of 0.8 um and neither is judged.
@pytest.mark.xfail(strict=True, reason="run split by a jog is not judged; measured: no space under 0.440 um")
def test_jogged_run(tmp_path):
    assert not judge("wm_jogged_run", tmp_path).ok


@pytest.mark.parametrize("name, expected", [
    ("wm_m1_0221", 0),
    ("wm_top_metal1", 0),
    ("wm_m1_0219", 1),
    ("wm_no_metal", 2),
])
def test_command_line(name, expected, tmp_path):
    assert status(shapes.build(name, tmp_path)) == expected


def test_cannot_run(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert status(tmp_path / "missing.gds") == 2
    assert status(garbled) == 2
    assert status(shapes.build("wm_m1_0221", tmp_path), "--cell", "nosuch") == 2
    assert capsys.readouterr().out.count("CANNOT RUN") == 3


@pytest.mark.parametrize("name", sorted(testcells.BUILDERS))
def test_real_cell_passes(name, tmp_path):
    assert status(shapes.gds_of_test_cell(name, tmp_path)) == 0
