import importlib.util
import math
import re
import tomllib

import pytest

import spice
from npn_model import emission_coefficient, thermal_voltage
from sukprim import testcells

BENCH = "benches/npnarray.sp"
CELLS = ["npn_array_1x8", "npn_array_4x32", "npn_array_25x200"]
SUFFIXES = [cell.removeprefix("npn_array_") for cell in CELLS]
CASES = spice.ROOT / "tests" / "cases"


def script(name):
    path = spice.ROOT / name
    spec = importlib.util.spec_from_file_location(path.stem + "_script", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
    cells = [CASES / "npn_array_1x8_seven.spice", CASES / "npn_array_4x32_swapped.spice", "npn_array_25x200"]
    figures = spice.run(BENCH, cells, tmp_path)

    # nf kT/q cancels in the ratio, which leaves ln 7 against ln 8
    lost_unit = 100 * (1 - math.log(7) / math.log(8))
    assert figures["dvbe_err_pct"][0] == pytest.approx(lost_unit, abs=0.05)
    assert figures["dvbe_err_pct"][0] > limit_pct()

    assert figures["dvbe_signed_pct"] == [pytest.approx(-200, abs=1e-3)]
    assert figures["dvbe_err_pct"][1] == pytest.approx(200, abs=1e-3)

    # the solver reads the untouched array 1.7e-6 % off its pair in this run
    assert figures["dvbe_err_pct"][2] == pytest.approx(0, abs=1e-4)


# One unit lost from the 200 of side 2 reads 1 - ln(199 / 25) / ln 8, about 0.24%, inside the 1% limit,
# which is why the own common-centroid check and not this bench catches it.
def test_lost_unit_of_the_large_side_stays_inside_the_limit(tmp_path):
    stand_in = tmp_path / "npn_array_25x200_lost.spice"
    stand_in.write_text(script("cells/npn_array.py").netlist("npn_array_25x200", 25, 199))
    figures = spice.run(BENCH, ["npn_array_1x8", "npn_array_4x32", stand_in], tmp_path / "run")
    lost_unit = 100 * (1 - math.log(199 / 25) / math.log(8))
    assert figures["dvbe_err_pct"][2] == pytest.approx(lost_unit, abs=0.01)
    assert figures["dvbe_err_pct"][2] < limit_pct()


# The whole 1 uA of side 1 leaves through the resistor, so V(C1) rises by 1 uA times its value.
@pytest.mark.parametrize("case, inside", [
    ("npn_array_1x8_emitter_inside", True),
    ("npn_array_1x8_emitter_past", False),
])
def test_emitter_resistor_either_side_of_the_limit(tmp_path, case, inside):
    stand_in = CASES / f"{case}.spice"
    ohms = float(re.search(r"^Remitter \S+ \S+ (\S+)$", stand_in.read_text(), re.MULTILINE).group(1))
    figures = spice.run(BENCH, [stand_in, "npn_array_4x32", "npn_array_25x200"], tmp_path)
    expected = 100 * ohms * 1e-3 / figures["dvbe_ref_1x8_mv"][0]
    assert figures["dvbe_err_pct"][0] == pytest.approx(expected, rel=1e-3)
    assert (figures["dvbe_err_pct"][0] < limit_pct()) == inside
    assert figures["dvbe_err_pct"][1:] == [pytest.approx(0, abs=1e-6)] * 2


@pytest.mark.parametrize("cells", [
    [CASES / "npn_array_1x8_none.spice", "npn_array_4x32", "npn_array_25x200"],
    CELLS[:1],
    CELLS[:2],
])
def test_missing_cell_fails(tmp_path, cells):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH, cells, tmp_path)


def test_garbled_figure_is_not_read():
    with pytest.raises(spice.SimulationError):
        spice.parse("dvbe_err_pct = 0.4.1\n")
    assert "dvbe_err_pct" not in spice.parse("dvbe_err_pct = 0.41 %\ndvbe_1x8_mv = 55.06\n")


# the deck, typed out by its script

def test_deck_is_as_its_script_types_it():
    assert (spice.ROOT / BENCH).read_text() == script("benches/npnarray.py").deck()


def test_deck_covers_every_npn_test_cell():
    bench = script("benches/npnarray.py")
    assert list(bench.CELLS) == CELLS
    assert set(bench.CELLS) == {name for name in testcells.BUILDERS if name.startswith("npn_array_")}
    assert bench.CELLS == script("cells/npn_array.py").CELLS


def test_reference_units_are_one_line_each():
    text = (spice.ROOT / BENCH).read_text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    for name, (small, large) in script("benches/npnarray.py").CELLS.items():
        suffix = name.removeprefix("npn_array_")
        for side, count in ((1, small), (2, large)):
            unit = f" r{side}_{suffix} r{side}_{suffix} 0 0 npn13G2 Nx=1"
            lines = [line for line in text.splitlines() if line.endswith(unit)]
            assert [line.split()[0] for line in lines] == [f"XQ{side}_{suffix}_{k + 1}" for k in range(count)]


def test_figures_are_printed_once_a_cell():
    text = (spice.ROOT / BENCH).read_text()
    assert text.count("print dvbe_err_pct\n") + text.count("print dvbe_signed_pct dvbe_err_pct\n") == len(CELLS)
    assert text.count("print dvbe_signed_pct") == 1
