import math
import re
import tomllib

import pytest

import spice
from npn_model import emission_coefficient, thermal_voltage

BENCH = "benches/npnarray.sp"
CELLS = ["npn_array_1x8", "npn_array_4x32"]
SUFFIXES = [cell.removeprefix("npn_array_") for cell in CELLS]
CASES = spice.ROOT / "tests" / "cases"


def limit_pct():
    spec = tomllib.loads((spice.ROOT / "signoff" / "prims.limits.toml").read_text())["spec"]
    return next(row["max"] for row in spec if row["name"] == "npn_dvbe")


def hand_dvbe_mv(temp):
    return 1e3 * emission_coefficient(temp) * thermal_voltage(temp) * math.log(8)


def test_hand_value_from_the_model_card():
    assert hand_dvbe_mv(27) == pytest.approx(54.75, abs=0.01)
    assert hand_dvbe_mv(125) == pytest.approx(73.70, abs=0.01)


# The kit's model sits 0.5 to 0.6 % above nf kT/q ln 8 at 27 C and 0.8 % at 125 C, nearly all of it
# from its reverse Early voltage of 5.3 V, which holds back the side at the higher Vbe. We allow 1.5 %,
# which still catches a factor of 2 or a swapped side by far.
@pytest.mark.parametrize("temp", [27, 125])
def test_reference_pairs_against_hand_value(tmp_path, temp):
    figures = spice.run(BENCH, CELLS, tmp_path, temp=temp)
    for suffix in SUFFIXES:
        assert figures[f"dvbe_ref_{suffix}_mv"] == [pytest.approx(hand_dvbe_mv(temp), rel=0.015)]
    assert figures["dvbe_err_pct"] == [pytest.approx(0, abs=1e-6)] * len(CELLS)
    assert figures["dvbe_signed_pct"] == [pytest.approx(0, abs=1e-6)]


def test_lost_unit_and_swapped_sides(tmp_path):
    cells = [CASES / "npn_array_1x8_seven.spice", CASES / "npn_array_4x32_swapped.spice"]
    figures = spice.run(BENCH, cells, tmp_path)

    # nf kT/q cancels in the ratio, which leaves ln 7 against ln 8
    lost_unit = 100 * (1 - math.log(7) / math.log(8))
    assert figures["dvbe_err_pct"][0] == pytest.approx(lost_unit, abs=0.05)
    assert figures["dvbe_err_pct"][0] > limit_pct()

    assert figures["dvbe_signed_pct"] == [pytest.approx(-200, abs=1e-3)]
    assert figures["dvbe_err_pct"][1] == pytest.approx(200, abs=1e-3)


# The whole 1 uA of side 1 leaves through the resistor, so V(C1) rises by 1 uA times its value.
@pytest.mark.parametrize("case, inside", [
    ("npn_array_1x8_emitter_inside", True),
    ("npn_array_1x8_emitter_past", False),
])
def test_emitter_resistor_either_side_of_the_limit(tmp_path, case, inside):
    stand_in = CASES / f"{case}.spice"
    ohms = float(re.search(r"^Remitter \S+ \S+ (\S+)$", stand_in.read_text(), re.MULTILINE).group(1))
    figures = spice.run(BENCH, [stand_in, "npn_array_4x32"], tmp_path)
    expected = 100 * ohms * 1e-3 / figures["dvbe_ref_1x8_mv"][0]
    assert figures["dvbe_err_pct"][0] == pytest.approx(expected, rel=1e-3)
    assert (figures["dvbe_err_pct"][0] < limit_pct()) == inside
    assert figures["dvbe_err_pct"][1] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("cells", [
    [CASES / "npn_array_1x8_none.spice", "npn_array_4x32"],
    CELLS[:1],
])
def test_missing_cell_fails(tmp_path, cells):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH, cells, tmp_path)


def test_garbled_figure_is_not_read():
    with pytest.raises(spice.SimulationError):
        spice.parse("dvbe_err_pct = 0.4.1\n")
    assert "dvbe_err_pct" not in spice.parse("dvbe_err_pct = 0.41 %\ndvbe_1x8_mv = 55.06\n")
