import importlib.util
import math

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("bandgap_startup_offset",
                                              ROOT / "benches" / "study" / "bandgap_startup_offset.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

NETLIST = """.subckt bandgap VDD VSS VBG PBIAS
XMA1 D1 B TAIL VSS sg13_lv_nmos w=10u l=20u ng=1
XMA1C N1 B D1 VSS sg13_lv_nmos w=80u l=1u ng=4
XMA2 D2 A TAIL VSS sg13_lv_nmos w=10u l=20u ng=1
XMA2C PBIAS A D2 VSS sg13_lv_nmos w=80u l=1u ng=4
XQS_1 CS A VSS VSS npn13G2 Nx=1
.ends
"""


def test_force_offset_rewires_both_gates_and_adds_the_source():
    lines = study.force_offset(NETLIST).splitlines()
    assert "XMA2 D2 AOFF TAIL VSS sg13_lv_nmos w=10u l=20u ng=1" in lines
    assert "XMA2C PBIAS AOFF D2 VSS sg13_lv_nmos w=80u l=1u ng=4" in lines
    assert lines[-2:] == ["VOS AOFF A {vos}", ".ends"]
    for line in NETLIST.splitlines():
        if not line.startswith("XMA2"):
            assert line in lines


def test_force_offset_on_the_cell_netlist():
    text = (ROOT / "cells" / "bandgap.spice").read_text()
    before = text.splitlines()
    after = study.force_offset(text).splitlines()
    assert len(after) == len(before) + 1
    assert [line for line in after if line not in before] == [
        line.replace(" A ", " AOFF ", 1) for line in before if line.split() and study.forced(line.split()[0])
    ] + ["VOS AOFF A {vos}"]
    assert sum(1 for line in after if line.split()[2:3] == ["AOFF"]) == 13


def test_force_offset_rewires_every_finger_of_a_chain():
    chained = NETLIST.replace("XMA2 D2 A TAIL VSS sg13_lv_nmos w=10u l=20u ng=1",
                              "XMA2_1a D2 A ma2_1_1 VSS sg13_lv_nmos w=10u l=10u ng=1\n"
                              "XMA2_1b ma2_1_1 A TAIL VSS sg13_lv_nmos w=10u l=10u ng=1")
    lines = study.force_offset(chained).splitlines()
    assert "XMA2_1a D2 AOFF ma2_1_1 VSS sg13_lv_nmos w=10u l=10u ng=1" in lines
    assert "XMA2_1b ma2_1_1 AOFF TAIL VSS sg13_lv_nmos w=10u l=10u ng=1" in lines
    assert "XMA2C PBIAS AOFF D2 VSS sg13_lv_nmos w=80u l=1u ng=4" in lines


@pytest.mark.parametrize("name, device", [("XMA2", "XMA2"), ("XMA2_2f", "XMA2"), ("XMA2C", "XMA2C"),
                                          ("XMA2_2", None), ("XMA2Cx", None), ("XMA1_1a", None)])
def test_forced_names(name, device):
    assert study.forced(name) == device


@pytest.mark.parametrize("text", [
    NETLIST.replace("XMA2C PBIAS A D2", "XMA2C PBIAS B D2"),
    "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XMA2C")),
    NETLIST.replace("XQS_1 CS A", "XQS_1 CS AOFF"),
    NETLIST.replace(".ends", "VOS A 0 0\n.ends"),
    NETLIST.replace(".subckt bandgap", ".subckt bandgap2"),
    "",
])
def test_force_offset_refuses_an_unexpected_netlist(text):
    with pytest.raises(study.RunError):
        study.force_offset(text)


def test_verdict_passes_a_clean_start():
    assert study.verdict(0.598, 0.598, 15.0) == []


@pytest.mark.parametrize("ratio, passed", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_verdict_window_around_the_op(ratio, passed):
    assert (study.verdict(0.598 * ratio, 0.598, 15.0) == []) is passed


@pytest.mark.parametrize("op, passed", [(0.5001, True), (0.5, False), (0.4999, False), (0.12, False)])
def test_verdict_floor_on_the_op(op, passed):
    assert (study.verdict(op, op, 15.0) == []) is passed


@pytest.mark.parametrize("settle, passed", [(0.0, True), (19.99, True), (20.0, False), (20.01, False)])
def test_verdict_settle_time(settle, passed):
    assert (study.verdict(0.598, 0.598, settle) == []) is passed


def test_verdict_names_every_failure():
    # the diodes-off state: settled where the op is, but far below the floor and late
    assert len(study.verdict(0.12, 0.4, 25.0)) == 3


@pytest.mark.parametrize("figures", [
    (None, 0.598, 15.0), (0.598, None, 15.0), (0.598, 0.598, None),
    (math.nan, 0.598, 15.0), (0.598, math.inf, 15.0), ("0.598", 0.598, 15.0), (0.598, 0.598, True),
    (0.598, 0.598, -0.02),
])
def test_verdict_refuses_missing_and_garbled_figures(figures):
    with pytest.raises(study.RunError):
        study.verdict(*figures)
