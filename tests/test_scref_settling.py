import importlib.util
import math

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("scref_settling", ROOT / "benches" / "study" / "scref_settling.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

RunError = study.RunError
CA_F = 0.95e-12


def printed(**changes):
    values = {"ca_f": CA_F, "plate_start_v": 2e-7}
    for phase in range(1, study.PHASES + 1):
        values |= {f"gap_end_v_{phase}": 4e-6, f"settle_s_{phase}": 15.5e-9,
                   f"charge_c_{phase}": 1.02 * CA_F * 0.6, f"step_v_{phase}": 0.006}
    return values | changes


def report(values):
    """ngspice's print lines for the values, as runner.parse reads them."""
    return "\n".join(f"{name} = {value:e}" if isinstance(value, float) else f"{name} = {value}"
                     for name, value in values.items())


# group from the cell netlist

def test_group_on_the_cell_netlist():
    found = study.group(study.scref.netlist())
    assert len(found["capacitor"]) == study.scref.CAP_UNITS
    assert len(found["switch to X"]) == study.scref.SWITCH_X_FINGERS
    assert found["switch to VSS"] == [f"XGB B P1D VSS VSS sg13_lv_nmos {study.scref.SWITCH_GROUND} ng=1"]
    side = f"{study.scref.CAP_UNIT_UM:g}u"
    assert found["capacitor"][0] == f"XCB_1 B VSS cap_cmim w={side} l={side}"


def test_group_netlist_has_the_group_and_its_units():
    text = study.group_netlist(study.group(study.scref.netlist()))
    assert text.count(".subckt") == text.count(".ends") == 2
    assert text.count("cap_cmim") == 2 * study.scref.CAP_UNITS
    assert "XCA_1" not in text and "XSA_1" not in text and "XGA" not in text


@pytest.mark.parametrize("old, new", [
    ("XSB_3 B P2B X X", "XSB_3 B P1B X X"),
    ("XSB_3 B P2B X X", "XSB_3 B P2B X VDD"),
    ("XGB B P1D VSS VSS sg13_lv_nmos", "XGB B P1D VSS VSS sg13_lv_pmos"),
    ("XCB_16 B VSS cap_cmim", "XCB_16 B VSS cap_rfcmim"),
])
def test_group_refuses_a_moved_node_or_model(old, new):
    text = study.scref.netlist()
    assert old in text
    with pytest.raises(RunError):
        study.group(text.replace(old, new))


@pytest.mark.parametrize("name", ["XCB_16", "XSB_10", "XGB", "XI3P"])
def test_group_refuses_a_missing_device(name):
    text = "\n".join(line for line in study.scref.netlist().splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(RunError):
        study.group(text)


# deck

def test_deck_prints_every_name_on_one_thread():
    text = study.deck(1.08, 10e6)
    control = text[text.index(".control"):]
    assert control.splitlines()[1] == "set num_threads=1"
    printed_words = {word for line in control.splitlines() if line.startswith("print ") for word in line.split()[1:]}
    assert printed_words == set(study.printed_names())
    assert "tran 1e-11 3.25e-07 0 1e-11" in text
    assert "meas tran edge_3 when v(xgroup.p2b)=0.54 fall=3" in text


# figures

@pytest.mark.parametrize("gap_v, passed", [(0.999e-3 * 0.6, True), (1.001e-3 * 0.6, False),
                                           (-0.999e-3 * 0.6, True), (-1.001e-3 * 0.6, False)])
def test_settling_limit(gap_v, passed):
    assert study.settles(study.settling_fraction(gap_v)) is passed
    ca, rows = study.figures(printed(gap_end_v_2=gap_v))
    assert rows[1]["settled"] is passed
    assert (rows[1]["settle_s"] == 15.5e-9) is passed
    assert rows[0]["settled"] and rows[2]["settled"]


def test_figures_arithmetic():
    ca, rows = study.figures(printed())
    assert ca == CA_F
    assert [row["phase"] for row in rows] == [1, 2, 3]
    assert rows[0]["fraction"] == pytest.approx(4e-6 / 0.6)
    assert rows[0]["charge_excess"] == pytest.approx(0.02)
    assert rows[0]["left_c"] == pytest.approx(0.006 * CA_F)
    assert rows[0]["left"] == pytest.approx(0.01)


def test_figures_from_an_ngspice_report():
    text = "No. of Data Rows : 32608\n" + report(printed()) + "\nedge_1              =  5.314820e-08\n"
    values = study.runner.parse(text, study.printed_names(), "tt.sp")
    assert study.figures(values) == study.figures(printed())


@pytest.mark.parametrize("name", ["ca_f", "plate_start_v", "gap_end_v_1", "settle_s_3", "charge_c_2", "step_v_3"])
def test_a_missing_value_raises(name):
    values = printed()
    del values[name]
    with pytest.raises(RunError):
        study.runner.parse(report(values), study.printed_names(), "tt.sp")
    with pytest.raises(RunError):
        study.figures(values)


@pytest.mark.parametrize("value", ["failed", "nan", "inf", "6.0e-01V", ""])
def test_a_garbled_report_raises(value):
    text = report(printed()).replace("gap_end_v_2 = 4.000000e-06", f"gap_end_v_2 = {value}")
    with pytest.raises(RunError):
        study.runner.parse(text, study.printed_names(), "tt.sp")


def test_an_ngspice_error_raises():
    text = report(printed()) + "\nError: measure  charge_2  integ(TRIG) : out of interval"
    with pytest.raises(RunError):
        study.runner.parse(text, study.printed_names(), "tt.sp")


@pytest.mark.parametrize("name, value", [("gap_end_v_1", math.nan), ("settle_s_2", math.inf), ("charge_c_3", None),
                                         ("step_v_1", "0.006"), ("ca_f", True)])
def test_a_garbled_value_raises(name, value):
    with pytest.raises(RunError):
        study.figures(printed(**{name: value}))


@pytest.mark.parametrize("changes", [{"ca_f": 0.0}, {"ca_f": -CA_F}, {"plate_start_v": 0.0011},
                                     {"plate_start_v": -0.0011}, {"settle_s_1": 0.0}, {"settle_s_2": -1e-9}])
def test_figures_refuse_an_impossible_run(changes):
    with pytest.raises(RunError):
        study.figures(printed(**changes))
