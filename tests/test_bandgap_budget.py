import importlib.util
import math

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("bandgap_budget", ROOT / "benches" / "study" / "bandgap_budget.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

NETLIST = """* two subckts, only bandgap is rewritten
.subckt other A B
XR9 A B VSS rppd w=1u l=8u
.ends
.subckt bandgap VDD VSS VBG PBIAS
* core
XM1_1 A PBIAS VDD VDD sg13_lv_pmos w=20u l=20u ng=1
XM2_1 B PBIAS VDD VDD sg13_lv_pmos
+ w=20u l=20u ng=1
XM3_1 VBG PBIAS VDD VDD sg13_lv_pmos w=20u l=20u ng=1
XQ1_1 A A VSS VSS npn13G2 Nx=1
XQ2_1 QB QB VSS VSS npn13G2 Nx=1
XR1_1 B QB VSS rppd w=1u l=8u
XMA1 D1 B TAIL VSS sg13_lv_nmos w=10u l=20u ng=1
XML1 N1 N1 VDD VDD sg13_lv_pmos w=4u l=10u ng=1
XMB NB NB VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ; bias
XQS_1 CS A VSS VSS npn13G2 Nx=1
.ends
"""

GROUP_LINES = {
    "npn": ["XQ1_1", "XQ2_1"],
    "A1": ["XMA1", "XML1"],
    "M1:M2": ["XM1_1", "XM2_1"],
    "M3": ["XM3_1"],
    "resistors": ["XR1_1"],
    "rest": ["XMB", "XQS_1"],
}


@pytest.mark.parametrize("name, group", [
    ("XQ1_3", "npn"), ("xq2_128", "npn"), ("XQS_1", "rest"),
    ("XMA1C", "A1"), ("XML2", "A1"), ("XM1_2", "M1:M2"), ("XM2_1", "M1:M2"), ("XM3_1", "M3"),
    ("XR3_114a", "resistors"), ("XMT", "rest"), ("XM4", "rest"), ("XMC", "rest"), ("XMS6_1", "rest"),
])
def test_groups_by_instance_name(name, group):
    assert study.group_of(name) == group


def last_lines(text):
    """Instance name to the index of the line that ends its statement, in the bandgap subckt."""
    owner, last = None, {}
    for index, line in enumerate(text.splitlines()):
        if line.startswith("XR9"):
            continue
        if line.startswith("X"):
            owner = line.split()[0]
            last[owner] = index
        elif line.startswith("+"):
            last[owner] = index
    return last


@pytest.mark.parametrize("group", list(GROUP_LINES))
def test_isolate_turns_off_every_other_instance_once(group):
    before = NETLIST.splitlines()
    after = study.isolate(NETLIST, group).splitlines()
    assert len(after) == len(before)
    changed = {index for name, index in last_lines(NETLIST).items() if name not in GROUP_LINES[group]}
    for index, (old, new) in enumerate(zip(before, after)):
        if index in changed:
            assert new.count("mm_ok=0") == 1
            assert new.replace(" mm_ok=0", "") == old
        else:
            assert new == old


def test_isolate_keeps_an_inline_comment_last():
    line = next(line for line in study.isolate(NETLIST, "npn").splitlines() if line.startswith("XMB"))
    assert line == "XMB NB NB VSS VSS sg13_lv_nmos w=4u l=4u ng=1 mm_ok=0 ; bias"


def test_isolate_on_the_cell_netlist():
    text = (ROOT / "cells" / "bandgap.spice").read_text()
    names = [name for name, _ in study.instances(text.splitlines())]
    for group in GROUP_LINES:
        members = sum(1 for name in names if study.group_of(name) == group)
        assert members > 0
        assert study.isolate(text, group).count("mm_ok=0") == len(names) - members


def test_isolate_fails_on_a_group_with_no_line():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XR1_"))
    with pytest.raises(study.RunError):
        study.isolate(text, "resistors")


@pytest.mark.parametrize("text", [
    NETLIST.replace("XM3_1 VBG PBIAS VDD VDD sg13_lv_pmos w=20u", "XM3_1 VBG PBIAS VDD VDD sg13_lv_pmos mm_ok=1 w=20u"),
    NETLIST.replace(".subckt bandgap", ".subckt bandgap2"),
    "",
])
def test_isolate_refuses_a_set_mm_ok_and_a_missing_subckt(text):
    with pytest.raises(study.RunError):
        study.isolate(text, "M3")


def test_isolate_refuses_an_unknown_group():
    with pytest.raises(study.RunError):
        study.isolate(NETLIST, "M5")


def test_spread_against_hand_numbers():
    mean, sigma = study.drawn_spread([0.598, 0.600, 0.602], "npn")
    assert mean == pytest.approx(0.600)
    assert sigma == pytest.approx(0.002)


def test_spread_allows_a_still_figure_but_vbg_must_move():
    assert study.spread([0.694, 0.694, 0.694], "M3 vbe1_v") == (0.694, 0.0)
    with pytest.raises(study.RunError):
        study.drawn_spread([0.598, 0.598, 0.598], "M3 vbg_v")


@pytest.mark.parametrize("values", [[], [0.6], [0.6, None], [0.6, math.nan], [0.6, math.inf], [0.6, "0.61"], [0.6, True]])
def test_spread_refuses_missing_and_garbled_samples(values):
    with pytest.raises(study.RunError):
        study.spread(values, "all vbg_v")


def test_root_sum_square_and_gain():
    assert study.root_sum_square([3e-3, 4e-3]) == pytest.approx(5e-3)
    assert study.gain(1.77e-3, 0.3e-3) == pytest.approx(5.9)
    with pytest.raises(study.RunError):
        study.gain(1.77e-3, 0.0)


def test_npn_hand_sigma():
    # nf VT at -40 C is 20.45 mV, sqrt(0.56^2/16 + 0.5^2/128) = 0.14681
    assert study.thermal_voltage(-40) == pytest.approx(20.091e-3, rel=1e-4)
    assert study.npn_hand_sigma(16, 128, -40) == pytest.approx(3.0027e-3, rel=1e-4)
    # 25:200: sqrt(0.56^2/25 + 0.5^2/200) = 0.11745
    assert study.npn_hand_sigma(25, 200, -40) == pytest.approx(2.4022e-3, rel=1e-4)
    # four times the units halve it
    assert study.npn_hand_sigma(64, 512, -40) == pytest.approx(study.npn_hand_sigma(16, 128, -40) / 2)


@pytest.mark.parametrize("units", [(0, 128), (16, 0)])
def test_npn_hand_sigma_needs_units_on_both_sides(units):
    with pytest.raises(study.RunError):
        study.npn_hand_sigma(*units, -40)
