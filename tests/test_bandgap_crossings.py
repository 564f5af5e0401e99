import importlib.util
import re

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("bandgap_crossings",
                                              ROOT / "benches" / "study" / "bandgap_crossings.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
runner = study.runner


def test_crossings_then_the_named_corners_once():
    assert study.points() == {
        "ss_cold_typ": ("ss", 1.08, -40, "typ"),
        "fs_cold_typ": ("fs", 1.08, -40, "typ"),
        "fs_cold_slowpassives": ("fs", 1.08, -40, "wcs"),
        "ss_cold_slowpassives": ("ss", 1.08, -40, "wcs"),
        "sf_cold_typ": ("sf", 1.08, -40, "typ"),
        "ff_hot_fastpassives": ("ff", 1.08, 125, "bcs"),
        "tt": ("tt", 1.2, 27, "typ"),
        "ss_hot": ("ss", 1.08, 125, "wcs"),
        "ff_cold": ("ff", 1.32, -40, "bcs"),
        "ss_cold_fastpassives": ("ss", 1.08, -40, "bcs"),
        "ff_hot_slowpassives": ("ff", 1.08, 125, "wcs"),
    }


def test_header_of_a_crossing_takes_the_typical_diodes_for_fs():
    lines = runner.model_header(*study.CROSSINGS["fs_cold_slowpassives"])
    models = runner.kit_models() / "models"
    assert lines == [
        f".lib {models}/cornerMOSlv.lib mos_fs",
        f".lib {models}/cornerMOShv.lib mos_fs",
        f".lib {models}/cornerRES.lib res_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs",
        f".lib {models}/cornerHBT.lib hbt_wcs",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".temp -40",
        ".param vdd=1.08",
    ]


def test_every_diode_section_of_a_header_is_in_the_kit():
    text = (runner.kit_models() / "models" / "cornerDIO.lib").read_text()
    sections = {name.lower() for name in re.findall(r"^\.lib\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    for conditions in study.points().values():
        assert runner.model_header(*conditions)[5].split()[-1] in sections


RESULTS = {
    ("tt", "bgstart"): {"vbg_final_v": 0.6, "tail_pct": 0.001, "settle_us": 12.0},
    ("tt", "bandgap"): {"vbg_v": 0.6, "isupply_ua": 9.0, "line_pct": 0.02, "drift_pct": 0.5},
}


def test_both_benches_are_read():
    for bench in study.BENCHES:
        assert study.bench_figures("tt", bench, RESULTS) == RESULTS[("tt", bench)]


@pytest.mark.parametrize("bench, figure", [("bgstart", "settle_us"), ("bandgap", "drift_pct")])
def test_a_missing_figure_fails(bench, figure):
    results = {key: dict(values) for key, values in RESULTS.items()}
    del results[("tt", bench)][figure]
    with pytest.raises(runner.RunError, match=figure):
        study.bench_figures("tt", bench, results)


def test_a_figure_that_is_not_a_number_fails():
    results = {("tt", "bgstart"): {**RESULTS[("tt", "bgstart")], "settle_us": float("nan")}}
    with pytest.raises(runner.RunError, match="settle_us"):
        study.bench_figures("tt", "bgstart", results)


def test_a_missing_run_fails():
    with pytest.raises(runner.RunError, match="no bandgap run"):
        study.bench_figures("tt", "bandgap", {("tt", "bgstart"): RESULTS[("tt", "bgstart")]})


def test_a_failed_run_fails():
    results = {**RESULTS, ("tt", "bandgap"): runner.RunError("bandgap.sp: ngspice exited with 1")}
    with pytest.raises(runner.RunError, match="exited"):
        study.bench_figures("tt", "bandgap", results)


def test_a_start_up_print_without_settle_time_fails():
    with pytest.raises(runner.RunError, match="settle_us"):
        runner.parse("vbg_final_v = 0.6\ntail_pct = 0.001", study.BENCHES["bgstart"][1], "tt_bgstart.sp")


def test_a_start_up_print_with_its_measure_reports_is_read():
    printed = """vbg_final_v         =  5.998398e-01 from=  5.000000e-05 to=  6.000000e-05
vbg_tail_pp         =  3.076946e-08 from=  5.000000e-05 to=  6.000000e-05
vbg_final_v = 5.998398e-01
tail_pct = 5.129613e-06
settle_us = 1.195000e+01
"""
    assert runner.parse(printed, study.BENCHES["bgstart"][1], "tt_bgstart.sp") == {
        "vbg_final_v": 0.5998398, "tail_pct": 5.129613e-06, "settle_us": 11.95}


def test_a_measure_report_that_disagrees_with_the_print_fails():
    printed = "vbg_final_v = 5.99e-01 from= 5e-05 to= 6e-05\nvbg_final_v = 6.01e-01\ntail_pct = 0\nsettle_us = 12\n"
    with pytest.raises(runner.RunError, match="twice"):
        runner.parse(printed, study.BENCHES["bgstart"][1], "tt_bgstart.sp")


@pytest.mark.parametrize("bench", list(study.BENCHES))
def test_the_benches_leave_supply_and_temperature_to_the_header(bench):
    text = study.BENCHES[bench][0].read_text().lower()
    assert not re.search(r"^\s*\.param\s+vdd\b", text, re.MULTILINE)
    assert not re.search(r"^\s*\.temp\b", text, re.MULTILINE)


@pytest.mark.parametrize("printed", [
    "settle_us = 12\nsettle_us = 12\n",
    "settle_us = 12 from= 0 to= 1\nsettle_us = 12 from= 0 to= 1\n",
], ids=["two prints", "two reports"])
def test_a_name_printed_twice_the_same_way_fails(printed):
    with pytest.raises(runner.RunError, match="twice"):
        runner.parse("vbg_final_v = 0.6\ntail_pct = 0\n" + printed, study.BENCHES["bgstart"][1], "tt_bgstart.sp")
