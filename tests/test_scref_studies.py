import cmath
import importlib.util
import math

import pytest

from spice import ROOT


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "study" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load("scref_loop")
e_study = load("scref_e")
RunError = loop.RunError


def table(decibels, degrees, frequencies=(1.0, 10.0, 100.0, 1000.0)):
    gains = [10 ** (db / 20) * cmath.exp(1j * math.radians(phase)) for db, phase in zip(decibels, degrees)]
    return list(frequencies), gains


def two_poles(dc, first, second):
    def response(f):
        return dc / ((1 + 1j * f / first) * (1 + 1j * f / second))
    return response


def op(**changes):
    return {"offset_mv": -0.4, "tail_v": 0.25, "g5_v": 0.69} | changes


# margins

def test_margins_from_a_hand_table():
    # unity halfway from 10 to 100 Hz in log f, at -120 deg; -180 deg at 0.6 of 100 to 1000 Hz, at -32 dB
    figures = loop.margins(*table([40, 20, -20, -40], [0, -90, -150, -200]))
    assert figures["dc_db"] == pytest.approx(40)
    assert figures["crossover_hz"] == pytest.approx(10 ** 1.5)
    assert figures["phase_margin_deg"] == pytest.approx(60)
    assert figures["phase_crossing_hz"] == pytest.approx(10 ** 2.6)
    assert figures["gain_margin_db"] == pytest.approx(32)


def test_margins_without_a_phase_crossing():
    figures = loop.margins(*table([40, 20, -20, -40], [0, -90, -100, -110]))
    assert figures["phase_margin_deg"] == pytest.approx(85)
    assert figures["gain_margin_db"] is None and figures["phase_crossing_hz"] is None


def test_margins_of_two_poles_on_the_study_grid():
    response = two_poles(300.0, 600.0, 200e3)
    count = round(math.log10(loop.STOP_HZ / loop.START_HZ) * loop.POINTS_PER_DECADE)
    frequencies = [loop.START_HZ * 10 ** (k / loop.POINTS_PER_DECADE) for k in range(count + 1)]
    figures = loop.margins(frequencies, [response(f) for f in frequencies])
    low, high = 3.0, 7.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(response(10 ** middle)) > 1 else (low, middle)
    exact = 180 + math.degrees(cmath.phase(response(10 ** low)))
    assert figures["crossover_hz"] == pytest.approx(10 ** low, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(exact, abs=0.2)


def test_the_least_of_three_unity_crossings_is_kept():
    # margins of 113.3, 55 and 23.3 deg at 10^(2/3), 10^1.5 and 10^(7/3) Hz
    figures = loop.margins(*table([10, -5, 5, -10], [0, -100, -150, -170]))
    assert figures["phase_margin_deg"] == pytest.approx(180 - 150 - 20 / 3)
    assert figures["crossover_hz"] == pytest.approx(10 ** (7 / 3))
    assert figures["gain_margin_db"] is None


@pytest.mark.parametrize("decibels, degrees", [
    ([40, 20, 10, 5], [0, -90, -120, -150]),
    ([40, 20, -20, -40], [180, 90, 30, -20]),
    ([40, 20, -20, -40], [10, -90, -150, -200]),
])
def test_margins_refuse_a_loop_they_cannot_judge(decibels, degrees):
    with pytest.raises(RunError):
        loop.margins(*table(decibels, degrees))


@pytest.mark.parametrize("frequencies", [(1.0, 10.0, 10.0, 100.0), (0.0, 10.0, 100.0, 1000.0)])
def test_margins_refuse_a_bad_frequency_grid(frequencies):
    with pytest.raises(RunError):
        loop.margins(*table([40, 20, -20, -40], [0, -90, -150, -200], frequencies))


def test_double_injection_gives_the_loop_gain():
    # one-way model: A2 as -A v(G5M) behind Z1, M5's gates as Z2
    a, z1, z2 = 40 * cmath.exp(-1.2j), complex(30e3, -5e3), complex(0, -200e3)
    voltage = a + z1 / z2
    current = (1 + a) * z2 / z1
    assert loop.double_injection([voltage], [current])[0] == pytest.approx(a * z2 / (z1 + z2))
    assert loop.current_ratio({"i(v.xref.vbreak)": [0.25]}) == [pytest.approx(1 / 3)]
    assert loop.voltage_ratio({"v(xref.g5)": [-2.0], "v(xref.g5m)": [0.5]}) == [4.0]


# limits

@pytest.mark.parametrize("margin, passed", [(45.0, True), (45.01, True), (44.99, False)])
def test_phase_margin_limit(margin, passed):
    assert loop.passes(margin) is passed


@pytest.mark.parametrize("move, passed", [(0.00199, True), (-0.00199, True), (0.00201, False), (-0.00201, False)])
def test_e_move_limit(move, passed):
    assert e_study.within_limit(move) is passed


@pytest.mark.parametrize("offset_mv", [10.01, -10.01])
def test_an_offset_past_the_rail_limit_raises(offset_mv):
    assert loop.check_operating_point(op(offset_mv=9.99))
    with pytest.raises(RunError):
        loop.check_operating_point(op(offset_mv=offset_mv))


# worst cases

@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    results = {("tt", 1.0): {"phase_margin_deg": 49.9}, ("ff_cold", 1.1): {"phase_margin_deg": 37.9},
               ("ss_hot", 0.9): RunError("no run")}
    results = dict(list(results.items())[::order])
    assert loop.least_margin(results) == (("ff_cold", 1.1), 37.9)


def test_least_margin_needs_a_judged_case():
    with pytest.raises(RunError):
        loop.least_margin({("tt", 1.0): RunError("no run")})


@pytest.mark.parametrize("order", [1, -1])
def test_largest_move_in_either_order(order):
    values = {"tt": 0.0203, "ss_hot": 0.0201, "ff_cold": 0.02035, "tt_125c": 0.02031}
    values = dict(list(values.items())[::order])
    case, move = e_study.largest_move(values, "tt")
    assert case == "ss_hot"
    assert move == pytest.approx(-0.0002)


def test_largest_move_needs_the_reference():
    with pytest.raises(RunError):
        e_study.largest_move({"ss_hot": 0.02}, "tt")


# e

def test_e_at_one_point_by_hand():
    # 1 / (1 - 0.8836 / 42 + 0.0036 / 40) = 1 / 0.97905190
    assert e_study.sawtooth_term(1e-12, 20e-12, 0.06) == pytest.approx(0.0213963, abs=1e-7)
    # without the gaps, e = Ca / (Ca + 2 Cx)
    assert e_study.sawtooth_term(1e-12, 20e-12, 0.0) == pytest.approx(1 / 41)


@pytest.mark.parametrize("ca, cx", [(0.0, 20e-12), (1e-12, -20e-12)])
def test_e_refuses_a_capacitance_that_is_not_positive(ca, cx):
    with pytest.raises(RunError):
        e_study.sawtooth_term(ca, cx, 0.06)


def test_clock_parameters_and_gap_share():
    fref, tno = e_study.clock_parameters("* clock\n.param fref=10e6 tno=3e-9\nAclock a b c\n")
    assert (fref, tno) == (10e6, 3e-9)
    assert e_study.gap_share(fref, tno) == pytest.approx(0.06)
    assert e_study.clock_parameters(e_study.CLOCK.read_text())


@pytest.mark.parametrize("text", [".param fref=10e6", ".param fref=10e6 tno=3n",
                                  ".param fref=10e6 tno=3e-9\n.param tno=2e-9", ".param fref=0 tno=3e-9"])
def test_clock_parameters_refuse_a_bad_include(text):
    with pytest.raises(RunError):
        e_study.clock_parameters(text)


def test_gap_share_refuses_a_gap_past_the_period():
    with pytest.raises(RunError):
        e_study.gap_share(10e6, 50e-9)


# parsing

def test_capacitances_from_an_ngspice_report():
    values = e_study.runner.parse("ca_f = 9.504800e-13\ncx_f = 2.005180e-11\n", ["ca_f", "cx_f"], "tt_caps.sp")
    assert e_study.capacitance(values, "ca_f") == 9.5048e-13
    assert e_study.capacitance(values, "cx_f") == 2.00518e-11


@pytest.mark.parametrize("text", ["ca_f = 9.504800e-13\n", "ca_f = 9.504800e-13\ncx_f = nan\n",
                                  "ca_f = 9.504800e-13\ncx_f = 2.0e-11F\n",
                                  "ca_f = 9.504800e-13\nError: no such vector cx_f\n"])
def test_a_missing_or_garbled_capacitance_raises(text):
    with pytest.raises(RunError):
        e_study.runner.parse(text, ["ca_f", "cx_f"], "tt_caps.sp")


@pytest.mark.parametrize("value", [None, math.nan, True, 0.0, -1e-12, "9.5e-13"])
def test_a_garbled_capacitance_value_raises(value):
    with pytest.raises(RunError):
        e_study.capacitance({"ca_f": value}, "ca_f")


@pytest.mark.parametrize("name", loop.OP_NAMES)
def test_a_missing_or_garbled_operating_point_raises(name):
    report = "\n".join(f"{key} = {value:e}" for key, value in op().items() if key != name)
    with pytest.raises(RunError):
        loop.runner.parse(report, loop.OP_NAMES, "tt_cx100.sp")
    with pytest.raises(RunError):
        loop.check_operating_point(op(**{name: math.nan}))
    with pytest.raises(RunError):
        loop.check_operating_point({key: value for key, value in op().items() if key != name})


SWEEP_HEADER = " frequency v(xref.g5) v(xref.g5) v(xref.g5m) v(xref.g5m)"


def test_read_sweep(tmp_path):
    path = tmp_path / "tt_cx100.txt"
    path.write_text(SWEEP_HEADER + "\n 1.0e+00 -9.9e-01 1.0e-06 1.0e+00 0.0e+00"
                                   "\n 1.1e+00 -9.8e-01 2.0e-06 1.0e+00 0.0e+00\n")
    frequencies, values = loop.read_sweep(path, loop.VOLTAGES)
    assert frequencies == [1.0, 1.1]
    assert values["v(xref.g5)"][1] == complex(-0.98, 2e-6)
    assert loop.voltage_ratio(values)[0] == complex(0.99, -1e-6)


@pytest.mark.parametrize("text", [
    "",
    " frequency v(xref.g5) v(xref.g5)\n 1.0 -0.99 0.0\n",
    SWEEP_HEADER + "\n",
    SWEEP_HEADER + "\n 1.0e+00 -9.9e-01 1.0e-06 1.0e+00\n",
    SWEEP_HEADER + "\n 1.0e+00 -9.9e-01 nan 1.0e+00 0.0e+00\n",
    SWEEP_HEADER + "\n 1.0e+00 -9.9e-01 x 1.0e+00 0.0e+00\n",
])
def test_a_garbled_sweep_raises(tmp_path, text):
    path = tmp_path / "tt_cx100.txt"
    path.write_text(text)
    with pytest.raises(RunError):
        loop.read_sweep(path, loop.VOLTAGES)


def test_a_missing_sweep_raises(tmp_path):
    with pytest.raises(RunError):
        loop.read_sweep(tmp_path / "tt_cx100.txt", loop.VOLTAGES)


# study netlists and decks

@pytest.mark.parametrize("method, dummies", [("ideal", 4), ("series", 4), ("double", 0)])
def test_study_netlist_on_the_cell(method, dummies):
    text = loop.study_netlist(loop.scref.netlist(), 1.1, method)
    lines = text.splitlines()
    assert ".subckt scref_open VDD VSS IOUT VBG" in lines
    assert sum(line.startswith("XCX_") for line in lines) == round(1.1 * loop.scref.CX_UNITS)
    assert sum(line.startswith("XM5_") and line.split()[2] == "G5M" for line in lines) == loop.scref.M5_UNITS
    assert sum(line.startswith("XM5D_") for line in lines) == dummies
    assert "RSC X VSS {rsc}" in lines
    assert not any(line.startswith(("XCA_", "XCB_", "XCD_", "XSA_", "XSB_", "XGA", "XGB", "XI")) for line in lines)


@pytest.mark.parametrize("name", ["XCB_16", "XSA_10", "XGA", "XI4N", "XM5_4"])
def test_study_netlist_refuses_a_missing_device(name):
    text = "\n".join(line for line in loop.scref.netlist().splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(RunError):
        loop.study_netlist(text)


def test_study_netlist_refuses_cx_off_whole_units():
    assert loop.cx_units(0.9) == round(0.9 * loop.scref.CX_UNITS)
    with pytest.raises(RunError):
        loop.study_netlist(loop.scref.netlist(), 0.93)


def test_equivalent_resistance():
    assert loop.equivalent_resistance(1e-12, 10e6) == pytest.approx(50e3)
    with pytest.raises(RunError):
        loop.equivalent_resistance(0.0, 10e6)


@pytest.mark.parametrize("method, runs", [("ideal", 1), ("double", 2)])
def test_loop_deck_runs_one_thread(method, runs):
    text = loop.deck("tt_cx100", 52605.0, method)
    control = text[text.index(".control"):].splitlines()
    assert control[1] == "set num_threads=1"
    assert "option klu rshunt=1e14" in control
    assert "print offset_mv tail_v g5_v" in control
    assert sum(line.startswith("ac dec 40 1 1e+09") for line in control) == runs
    assert ".param rsc=52605" in text


def test_e_deck_and_units():
    text = e_study.deck()
    assert text[text.index(".control"):].splitlines()[1] == "set num_threads=1"
    assert "print ca_f cx_f" in text
    found = e_study.units(e_study.scref.netlist())
    assert len(found["ca"]) == e_study.scref.CAP_UNITS and len(found["cx"]) == e_study.scref.CX_UNITS
    with pytest.raises(RunError):
        e_study.units(e_study.scref.netlist().replace("XCA_3 A VSS", "XCA_3 B VSS"))
