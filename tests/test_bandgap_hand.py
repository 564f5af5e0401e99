import importlib.util
import math
import re

import pytest

import spice
from npn_model import emission_coefficient, thermal_voltage

BENCH = "benches/bandgap.sp"
CASES = spice.ROOT / "tests" / "cases"
OPERATING_POINT = CASES / "bandgap_op.sp"
SWEEP = CASES / "bandgap_drift.sp"

spec = importlib.util.spec_from_file_location("bandgap", spice.ROOT / "cells" / "bandgap.py")
bandgap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bandgap)


def hand_vbg(vbe1, temp=27):
    """Banba output from the unit counts, where the unit resistance cancels."""
    ptat = emission_coefficient(temp) * thermal_voltage(temp) * math.log(bandgap.Q2_UNITS / bandgap.Q1_UNITS)
    return bandgap.R3_UNITS * (ptat / bandgap.R1_UNITS + vbe1 / bandgap.R2_UNITS)


def drift_pct(sweep, vbg_27):
    """Peak to peak of VBG over the sweep and the 27 C point, over the 27 C value."""
    values = [*sweep, vbg_27]
    if not sweep:
        raise ValueError("no VBG value in the sweep")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"VBG values are not all finite: {values}")
    if vbg_27 <= 0:
        raise ValueError(f"VBG at 27 C is {vbg_27} V")
    return 100 * (max(values) - min(values)) / vbg_27


def setup_lines(path, *starts):
    text = (spice.ROOT / path).read_text()
    return [line for line in text.splitlines() if line.startswith(starts)]


# The case decks and the study decks that run the bandgap's operating point must start Newton where the
# bench does, or they may settle elsewhere.
@pytest.mark.parametrize("case", [OPERATING_POINT, SWEEP, spice.ROOT / "benches" / "study" / "bandgap_budget.sp",
                                  spice.ROOT / "benches" / "study" / "bandgap_startup_offset_op.sp"])
def test_case_decks_share_the_bench_setup(case):
    starts = (".nodeset", "option klu", "set num_threads")
    assert setup_lines(case, *starts) == setup_lines(BENCH, *starts)
    assert len(setup_lines(case, *starts)) == 3


def test_sweep_deck_runs_the_bench_sweep():
    assert setup_lines(SWEEP, "dc temp", "option temp") == setup_lines(BENCH, "dc temp", "option temp")


# The simulated VBG sits 0.096% under the hand figure at tt on the netlist of 463d9bc (0.016% over on the
# first netlist). Two errors of about 0.6% in the PTAT term nearly cancel there: the npn's reverse Early
# voltage puts Delta-Vbe above nf VT ln 8, and A1's systematic offset (B below A) takes off the drop across
# R1. We allow 0.5%, which still catches a factor of 2 or a swapped sign by far.
def test_vbg_against_banba_formula(tmp_path):
    figures = spice.run(OPERATING_POINT, ["bandgap"], tmp_path)
    (vbg,), (vbe1,) = figures["vbg_v"], figures["vbe1_v"]
    assert vbg == pytest.approx(hand_vbg(vbe1), rel=0.005)


def test_hand_formula_sign_and_scale():
    ptat_only = hand_vbg(0)
    assert ptat_only > 0
    assert hand_vbg(0.6) - ptat_only == pytest.approx(0.6 * bandgap.R3_UNITS / bandgap.R2_UNITS)
    assert hand_vbg(0.6, temp=125) > hand_vbg(0.6, temp=27)


def test_drift_against_printed_vbg(tmp_path):
    bench = spice.run(BENCH, ["bandgap"], tmp_path / "bench")
    sweep = spice.run(SWEEP, ["bandgap"], tmp_path / "sweep")
    values, (vbg_27,) = sweep["vbg_sweep"], sweep["vbg_27"]

    sweep_line = re.search(r"^dc temp (\S+) (\S+) (\S+)$", SWEEP.read_text(), re.MULTILINE)
    start, stop, step = map(float, sweep_line.groups())
    assert len(values) == round((stop - start) / step) + 1

    # The bench prints 7 digits, and it carries VBG at 27 C into the sweep's plot as a string of 6 digits,
    # so its value at 27 C is off by up to 0.5 uV.
    assert values[0] == pytest.approx(bench["vbg_m40"][0], abs=1e-7)
    assert values[-1] == pytest.approx(bench["vbg_125"][0], abs=1e-7)
    assert vbg_27 == pytest.approx(bench["vbg_27"][0], abs=5e-7)
    assert drift_pct(values, vbg_27) == pytest.approx(bench["drift_pct"][0], rel=1e-4)


@pytest.mark.parametrize("sweep", [[0.602, 0.598], [0.598, 0.602], [0.599, 0.602, 0.598, 0.6]])
def test_drift_either_order(sweep):
    assert drift_pct(sweep, 0.6) == pytest.approx(100 * 0.004 / 0.6)


@pytest.mark.parametrize("sweep, vbg_27, expected", [
    ([0.598, 0.599], 0.601, 100 * 0.003 / 0.601),
    ([0.599, 0.598], 0.601, 100 * 0.003 / 0.601),
    ([0.600, 0.601], 0.597, 100 * 0.004 / 0.597),
    ([0.601, 0.600], 0.597, 100 * 0.004 / 0.597),
])
def test_drift_with_27_c_at_an_end(sweep, vbg_27, expected):
    assert drift_pct(sweep, vbg_27) == pytest.approx(expected)


def test_flat_sweep_has_no_drift():
    assert drift_pct([0.6, 0.6], 0.6) == 0


@pytest.mark.parametrize("sweep, vbg_27", [
    ([], 0.6),
    ([0.6, math.nan], 0.6),
    ([math.inf, 0.6], 0.6),
    ([0.6, 0.601], math.nan),
    ([0.6, 0.601], 0.0),
])
def test_drift_refuses_bad_values(sweep, vbg_27):
    with pytest.raises(ValueError):
        drift_pct(sweep, vbg_27)
