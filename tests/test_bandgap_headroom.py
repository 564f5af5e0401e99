import importlib.util
import math
import shutil

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("bandgap_headroom", ROOT / "benches" / "study" / "bandgap_headroom.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

RunError = study.RunError

NETLIST = """* the bandgap and one other subckt
.subckt other A B
XMT_9 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends
.subckt bandgap VDD VSS VBG PBIAS
XM1_1 DM1 PBIAS VDD VDD sg13_lv_pmos w=20u l=20u ng=1
XM1C A VC DM1 VDD sg13_lv_pmos
+ w=20u l=2u ng=1
XQ1_1 A A VSS VSS npn13G2 Nx=1
XMA1 D1 B TAIL VSS sg13_lv_nmos w=12u l=60u ng=1
XMA1C N1 B D1 VSS sg13_lv_nmos w=80u l=1u ng=4
XML1 N1 N1 VDD VDD sg13_lv_pmos w=8u l=20u ng=1
XMT_1 TAIL NB VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM4 NB PBIAS VDD VDD sg13_lv_pmos w=8u l=10u ng=1
XR1_1 B QB VSS rppd w=1u l=8u
.ends
"""

NAMES = ["XMT_1", "XMA1", "XMA1C", "XML1", "XM1_1", "XM1C"]


def found():
    return study.devices(NETLIST)


# devices from the netlist

def test_devices_by_role():
    devices = found()
    assert [device["name"] for device in devices] == NAMES
    roles = {device["name"]: device["role"] for device in devices}
    assert roles == {"XM1_1": "source", "XM1C": "cascode", "XMA1": "input, bottom", "XMA1C": "input, top",
                     "XML1": "load", "XMT_1": "tail"}
    cascode = devices[-1]
    assert (cascode["drain"], cascode["source"], cascode["model"]) == ("A", "DM1", "sg13_lv_pmos")
    assert [device["name"] for device in devices if not device["must"]] == ["XMA1"]


def test_devices_on_the_cell_netlist():
    devices = study.devices((ROOT / "cells" / "bandgap.spice").read_text())
    for role, _, _ in study.ROLES:
        assert any(device["role"] == role for device in devices)
    assert {device["name"] for device in devices if not device["must"]} == {"XMA1_1a", "XMA1_2a", "XMA2_1a", "XMA2_2a"}


def test_chains_are_judged_at_their_drain_end():
    chained = NETLIST.replace("XML1 N1 N1 VDD VDD sg13_lv_pmos w=8u l=20u ng=1",
                              "XML1_1a N1 N1 ml1_1_1 VDD sg13_lv_pmos w=8u l=10u ng=1\n"
                              "XML1_1b ml1_1_1 N1 VDD VDD sg13_lv_pmos w=8u l=10u ng=1")
    loads = [device for device in study.devices(chained) if device["role"] == "load"]
    assert [(device["name"], device["drain"], device["source"]) for device in loads] == [("XML1_1a", "N1", "ML1_1_1")]


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("XMT_1 TAIL", "XMX_1 TAIL"), "tail"),
    (NETLIST.replace(".subckt bandgap", ".subckt bandgap2"), "no bandgap subckt"),
    ("", "no bandgap subckt"),
    (NETLIST.replace("XMA1C N1 B D1 VSS", "XMA1C N1 B D1"), "drain, gate, source and bulk"),
])
def test_devices_refuses_an_unexpected_netlist(text, message):
    with pytest.raises(RunError, match=message):
        study.devices(text)


def test_deck_reads_every_node_and_both_voltages_of_every_device():
    text = study.deck(found())
    assert "set num_threads=1" in text
    nodeset = [line for line in (ROOT / "benches" / "bandgap.sp").read_text().splitlines()
               if line.startswith(".nodeset")]
    assert len(nodeset) == 1 and nodeset[0] in text.splitlines()
    assert "let v_dm1 = v(xbg.dm1)" in text
    assert "let v_vdd = v(vdd)" in text
    assert "v_vss" not in text
    assert "let xmt_1_vdss = @n.xbg.xmt_1.nsg13_lv_nmos[vdss]" in text
    assert "let xm1c_vds = @n.xbg.xm1c.nsg13_lv_pmos[vds]" in text
    for name in study.printed_names(found()):
        assert f"print {name}" in text


# figures

def printed(**changes):
    """An operating point with every margin at +50 mV, XMA1 in triode by 20 mV."""
    values = {"r1_mv": 55.0, "vbg_v": 0.599, "v_vdd": 1.2, "v_dm1": 0.95, "v_a": 0.58, "v_b": 0.58,
              "v_d1": 0.45, "v_n1": 0.69, "v_tail": 0.30}
    voltages = {"XM1_1": 0.25, "XM1C": 0.37, "XMA1": 0.15, "XMA1C": 0.24, "XML1": 0.51, "XMT_1": 0.30}
    for name, vds in voltages.items():
        values[f"{name.lower()}_vds"] = vds
        values[f"{name.lower()}_vdss"] = vds + 0.02 if name == "XMA1" else vds - 0.05
    values.update(changes)
    return values


def test_headroom_from_the_node_voltages():
    rows = {row["name"]: row for row in study.headroom(printed(), found())}
    assert rows["XM1_1"]["terminals"] == "VDD - DM1"
    assert rows["XM1_1"]["vds"] == pytest.approx(0.25)
    assert rows["XMA1C"]["terminals"] == "N1 - D1"
    assert rows["XMT_1"]["terminals"] == "TAIL - VSS"
    assert rows["XMT_1"]["vds"] == pytest.approx(0.30)
    for name in NAMES:
        assert rows[name]["margin"] == pytest.approx(-0.02 if name == "XMA1" else 0.05)


@pytest.mark.parametrize("margin, state", [(1e-4, "saturated"), (-1e-4, "triode"), (0.0, "triode")])
def test_state_at_the_edge_of_saturation(margin, state):
    vds = printed()["v_dm1"] - printed()["v_a"]
    rows = study.headroom(printed(xm1c_vdss=vds - margin), found())
    cascode = next(row for row in rows if row["name"] == "XM1C")
    assert study.state(cascode) == state
    assert ("XM1C" in study.failures(rows)) is (state == "triode")


def test_bottom_of_a_self_cascode_may_be_in_triode():
    rows = study.headroom(printed(), found())
    bottom = next(row for row in rows if row["name"] == "XMA1")
    assert study.state(bottom) == "triode, allowed"
    assert study.failures(rows) == []


@pytest.mark.parametrize("first, second", [("XM1C", "XMT_1"), ("XMT_1", "XM1C")])
def test_least_margin_in_either_order(first, second):
    # XMA1 has the least margin of all but need not be saturated
    changes = {f"{first.lower()}_vdss": printed()[f"{first.lower()}_vds"] - 0.010,
               f"{second.lower()}_vdss": printed()[f"{second.lower()}_vds"] - 0.011}
    rows = study.headroom(printed(**changes), found())
    assert study.least(rows)["name"] == first
    assert study.least(list(reversed(rows)))["name"] == first


@pytest.mark.parametrize("changes", [
    {"v_dm1": None}, {"xmt_1_vdss": math.nan}, {"xml1_vds": "0.51"}, {"xm1c_vds": True},
    {"xm1c_vdss": -0.1}, {"xm1c_vds": 0.372},
])
def test_headroom_refuses_missing_and_garbled_figures(changes):
    values = printed(**changes)
    for name, value in changes.items():
        if value is None:
            del values[name]
    with pytest.raises(RunError):
        study.headroom(values, found())


@pytest.mark.parametrize("millivolts, passes", [(study.R1_MIN_MV + 0.1, True), (study.R1_MIN_MV - 0.1, False)])
def test_operating_point_must_be_the_running_core(millivolts, passes):
    if passes:
        study.check_operating_point({"r1_mv": millivolts}, "ss_hot")
    else:
        with pytest.raises(RunError, match="diodes-off"):
            study.check_operating_point({"r1_mv": millivolts}, "ss_hot")


# one run on the cell netlist

def test_run_at_tt(tmp_path):
    shutil.copy(study.runner.kit_models() / ".spiceinit", tmp_path / ".spiceinit")
    devices = study.devices(study.NETLIST.read_text())
    op, rows = study.run_corner(tmp_path, "tt", study.NETLIST, devices)
    assert op["vbg_v"] == pytest.approx(0.6, abs=0.01)
    assert len(rows) == len(devices)
    assert all(0 < row["vdsat"] < row["vds"] + 0.2 for row in rows)
