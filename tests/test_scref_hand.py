import importlib.util
import re
import shutil
import sys

import pytest

import spice

LEAKAGE = spice.ROOT / "tests" / "cases" / "scref_switch_leakage.sp"

spec = importlib.util.spec_from_file_location("scref", spice.ROOT / "cells" / "scref.py")
scref = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scref)


def switch_lines(text, prefix):
    return [line.split(None, 1)[1] for line in text.splitlines() if re.match(rf"X{prefix}_?\d+ ", line)]


def test_leakage_deck_holds_the_schematic_switches():
    case = LEAKAGE.read_text()
    cell = (spice.ROOT / "cells" / "scref.spice").read_text()
    sizes = lambda lines: [line.split(" sg13_lv_")[1] for line in lines]
    assert sizes(switch_lines(case, "SB")) == sizes(switch_lines(cell, "SB"))
    assert sizes(switch_lines(case, "GA")) == sizes(switch_lines(cell, "GA"))
    assert len(switch_lines(case, "SB")) == scref.SWITCH_X_FINGERS


# Device figures of the design review (R4-1) at ff and 125 C: about 0.056 nA for each 1/0.3 um PMOS finger with
# its well on X, and about 32 nA per um of NMOS width across 0.6 V. A factor of 2 either way fails.
def test_off_switch_leakage_against_device_figures(tmp_path):
    figures = spice.run(LEAKAGE, [], tmp_path, corner="ff_slowpassives", temp=125, vdd=1.08)
    (pmos,), (nmos,) = figures["pmos_off_na"], figures["nmos_off_na"]
    assert pmos == pytest.approx(scref.SWITCH_X_FINGERS * 0.056, rel=0.4)
    assert nmos == pytest.approx(32 * 1.0, rel=0.4)


def test_off_switch_leakage_falls_when_cold(tmp_path):
    hot = spice.run(LEAKAGE, [], tmp_path / "hot", corner="tt", temp=125)
    cold = spice.run(LEAKAGE, [], tmp_path / "cold", corner="tt", temp=-40)
    assert cold["nmos_off_na"][0] < hot["nmos_off_na"][0] / 10


def load(name, path):
    module_spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


study = spice.ROOT / "benches" / "study"
sys.path.insert(0, str(study))
record = load("scref_record", study / "scref_record.py")
sawtooth = load("scref_e", study / "scref_e.py")


def hand_iref_ua(vbg, ca, cx, fref, tno, coupling=0.0):
    """2 Vbg (Ca + 2 C_ab) Fref (1 + e), in uA."""
    e = sawtooth.sawtooth_term(ca, cx, sawtooth.gap_share(fref, tno))
    return 1e6 * 2 * vbg * (ca + 2 * coupling) * fref * (1 + e)


def test_record_is_of_the_current_schematic_and_bench():
    digest, _ = record.read_record()
    assert digest == record.inputs_digest(), "run benches/study/scref_record.py again"


# On the schematic C_ab is nil, since its units have no coupling. The switches' channel charge and junctions on
# the switched plate put Iref 1.4 to 2.7% over the formula (settling of the scref SC-resistor switches). We
# allow 0.5 to 5% over: a factor of 2, a lost 1 + e or e with its sign swapped (4% here) all fall outside.
def test_iref_against_sc_formula(tmp_path):
    _, figures = record.read_record()
    fref, tno = sawtooth.clock_parameters(sawtooth.CLOCK.read_text())
    netlist = sawtooth.write_units(tmp_path)
    runner = sawtooth.runner
    shutil.copy(runner.kit_models() / ".spiceinit", tmp_path / ".spiceinit")
    ca, cx = sawtooth.measure(tmp_path, "tt", runner.header("tt"), netlist)
    ratio = figures["iref_ua"] / hand_iref_ua(figures["vbg_v"], ca, cx, fref, tno)
    assert 1.005 < ratio < 1.05


def test_hand_iref_scale_and_sense():
    base = hand_iref_ua(0.6, 1e-12, 20e-12, 10e6, 3e-9)
    assert base == pytest.approx(12.0 * 1.02140, rel=1e-4)
    assert hand_iref_ua(0.6, 1e-12, 40e-12, 10e6, 3e-9) < base
    assert hand_iref_ua(0.6, 1e-12, 20e-12, 10e6, 3e-9, coupling=0.05e-12) == pytest.approx(base * 1.1)


@pytest.mark.parametrize("text", ["iref_ua = 12.0\n", "iref_ua = 12.0\nvbg_v = 0.6\nvbg_v = 0.6\n", "nothing\n"])
def test_record_figures_refuse_missing_or_repeated(text):
    with pytest.raises(ValueError):
        record.figures(text)


def test_record_refuses_a_file_without_its_digest(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("iref_ua = 12.0\nvbg_v = 0.6\n")
    with pytest.raises(ValueError):
        record.read_record(path)
