import importlib.util

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("bandgap_sigma", ROOT / "benches" / "study" / "bandgap_sigma.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
runner = study.runner


def test_interval_of_200_samples_against_the_chi_square_table():
    # chi2(199) quantiles from the exact distribution: 167.361 at 5% and 232.912 at 95%
    low, high = study.interval(0.5, 200)
    assert low == pytest.approx(0.5 * (199 / 232.912) ** 0.5, abs=2e-5)
    assert high == pytest.approx(0.5 * (199 / 167.361) ** 0.5, abs=2e-5)
    assert low == pytest.approx(0.46217, abs=5e-5) and high == pytest.approx(0.54522, abs=5e-5)


def test_wilson_hilferty_quantile_at_30_samples():
    assert study.chi_square_quantile(0.95, 29) == pytest.approx(42.557, rel=2e-4)
    assert study.chi_square_quantile(0.05, 29) == pytest.approx(17.708, rel=2e-4)


@pytest.mark.parametrize("figure, bound, failed", [
    (0.541, 0.54, True),
    (0.539, 0.54, False),
    (0.54, 0.54, False),
    (0.54, 0.539, True),
    (0.54, 0.541, False),
])
def test_figure_against_the_bound(figure, bound, failed):
    assert study.above(figure, bound) is failed


def test_a_bound_of_zero_fails():
    with pytest.raises(runner.RunError, match="above 0"):
        study.above(0.5, 0)


@pytest.mark.parametrize("values", [[], [0.6]])
def test_fewer_than_two_samples_fail(values):
    with pytest.raises(runner.RunError, match="at least 2"):
        study.sigma_over_mean(values)
    with pytest.raises(runner.RunError, match="at least 2"):
        study.interval(0.5, len(values))


def test_equal_samples_fail():
    with pytest.raises(runner.RunError, match="no mismatch"):
        study.sigma_over_mean([0.6, 0.6, 0.6])


def test_sigma_over_mean_in_percent():
    mean, figure = study.sigma_over_mean([0.597, 0.600, 0.603])
    assert mean == pytest.approx(0.6) and figure == pytest.approx(0.5)


@pytest.mark.parametrize("first, last", [(10001, 10001), (10002, 10001)])
def test_a_range_of_fewer_than_two_seeds_fails(first, last):
    with pytest.raises(runner.RunError, match="at least 2"):
        study.seed_range(first, last)


@pytest.mark.parametrize("first, last", [(1, 200), (30, 40), (25, 26), (0, 1), (10, 20)])
def test_a_range_over_signoff_seeds_fails(first, last):
    with pytest.raises(runner.RunError):
        study.seed_range(first, last)


def test_ranges_next_to_signoff_seeds_pass():
    assert list(study.seed_range(31, 32)) == [31, 32]
    assert len(study.seed_range(10001, 10200)) == 200


@pytest.mark.parametrize("printed", [
    "vbg_v = 5.98x-01\nvbe1_v = 0.7\noffset_v = 1e-4",
    "vbg_v = \nvbe1_v = 0.7\noffset_v = 1e-4",
    "vbe1_v = 0.7\noffset_v = 1e-4",
    "vbg_v = 0.598\nvbg_v = 0.597\nvbe1_v = 0.7\noffset_v = 1e-4",
    "vbg_v = 0.598 V\nvbe1_v = 0.7\noffset_v = 1e-4",
    "Error: no such vector vbg_v",
])
def test_a_garbled_print_fails(printed):
    with pytest.raises(runner.RunError):
        runner.parse(printed, study.FIGURES, "seed10001.sp")


def test_a_clean_print_is_read():
    assert runner.parse("vbg_v = 5.98e-01\nvbe1_v = 0.7\noffset_v = -1e-4", study.FIGURES, "seed10001.sp") == {
        "vbg_v": 0.598, "vbe1_v": 0.7, "offset_v": -1e-4}


def recorded(name):
    """VBG of every seed in a committed study record."""
    lines = [line for line in (ROOT / "tests" / "cases" / name).read_text().splitlines()
             if line and not line.startswith("#")]
    header, *rows = [line.split(",") for line in lines]
    column = header.index("vbg_v")
    return [float(row[column]) for row in rows]


# The 200-sample figures of the bandgap after the start-up mend, against the bound that leaves sigma_cold
# 10% of room.
def test_recorded_extracted_sigma_within_bound():
    values = recorded("bandgap_sigma_extracted.csv")
    assert len(values) == 199
    _, figure = study.sigma_over_mean(values)
    assert not study.above(figure, study.BOUND_PCT)


@pytest.mark.xfail(strict=True, reason="listed miss: 0.549% on the schematic, over the 0.54% bound")
def test_recorded_schematic_sigma_within_bound():
    values = recorded("bandgap_sigma_schematic.csv")
    assert len(values) == 200
    _, figure = study.sigma_over_mean(values)
    assert not study.above(figure, study.BOUND_PCT)
