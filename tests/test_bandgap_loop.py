import cmath
import importlib.util
import math
import shutil

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("bandgap_loop", ROOT / "benches" / "study" / "bandgap_loop.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

RunError = study.RunError


def sweep(response, start=1.0, stop=1e9, per_decade=study.POINTS_PER_DECADE):
    count = round(math.log10(stop / start) * per_decade)
    frequencies = [start * 10 ** (k / per_decade) for k in range(count + 1)]
    return frequencies, [response(f) for f in frequencies]


def poles(dc, *frequencies):
    def response(f):
        value = complex(dc)
        for pole in frequencies:
            value /= 1 + 1j * f / pole
        return value
    return response


def exact_margin(response):
    """Unity crossing of a falling response by bisection in log frequency, and its phase margin."""
    low, high = 0.0, 9.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(response(10 ** middle)) > 1 else (low, middle)
    f = 10 ** low
    return f, 180 + math.degrees(cmath.phase(response(f)))


def second_pole_for(margin, dc=1e4, first=100.0):
    """Second pole that gives the two-pole response exactly this phase margin."""
    low, high = 1.0, 9.0
    for _ in range(100):
        middle = (low + high) / 2
        found = exact_margin(poles(dc, first, 10 ** middle))[1]
        low, high = (middle, high) if found < margin else (low, middle)
    return 10 ** low


def passing_total(**changes):
    total = {"dc_db": 60.0, "dc_positive": True, "unity_hz": 7e4, "phase_margin_deg": 80.0,
             "gain_margin_db": None, "crossover_hz": None}
    total.update(changes)
    return total


# margins on synthetic responses

def test_one_pole():
    figures = study.margins(*sweep(poles(1000, 100)))
    assert figures["dc_db"] == pytest.approx(60, abs=1e-3)
    assert figures["dc_positive"]
    assert figures["unity_hz"] == pytest.approx(1e5, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(90.06, abs=0.1)
    assert figures["gain_margin_db"] is None


def test_two_pole():
    response = poles(1e4, 100, 2e6)
    unity, margin = exact_margin(response)
    figures = study.margins(*sweep(response))
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("margin, passes", [(45.3, True), (44.7, False)])
def test_margin_either_side_of_45_degrees(margin, passes):
    response = poles(1e4, 100, second_pole_for(margin))
    figures = study.margins(*sweep(response))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert (study.verdict(figures, 3.0, 1.0) == []) is passes


def test_crossover_interpolated_between_two_points():
    gains = [10 * cmath.exp(-1j * math.radians(a)) for a in (0, 1)]
    gains += [10 * cmath.exp(-1j * math.radians(90)), 0.1 * cmath.exp(-1j * math.radians(110))]
    figures = study.margins([1, 10, 1e3, 1e4], gains)
    assert figures["unity_hz"] == pytest.approx(10 ** 3.5)
    assert figures["phase_margin_deg"] == pytest.approx(80)


def test_gain_margin_at_the_phase_crossover():
    figures = study.margins(*sweep(poles(1e3, 100, 1e6, 1e6)))
    assert figures["crossover_hz"] == pytest.approx(1e6, rel=0.01)
    # three poles: at 1 MHz the gain is 1e3 * 100 / 1e6 / 2 = 0.05
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(0.05), abs=0.05)


def polar(decibels, degrees):
    return [10 ** (d / 20) * cmath.exp(1j * math.radians(a)) for d, a in zip(decibels, degrees)]


@pytest.mark.parametrize("phases, least, where", [
    ([0, -100, -100, -120, -140, -140], 40, 10 ** 3.5),
    ([0, -140, -140, -120, -100, -100], 40, 10 ** 0.5),
])
def test_least_phase_margin_of_several_unity_crossings(phases, least, where):
    # unity crossings between points 1-2, 2-3 and 4-5 (the gain rises again in between)
    decibels = [20, 20, -20, 20, 20, -20]
    figures = study.margins([0.1, 1, 10, 100, 1e3, 1e4], polar(decibels, phases))
    assert figures["phase_margin_deg"] == pytest.approx(least)
    assert figures["unity_hz"] == pytest.approx(where)


@pytest.mark.parametrize("decibels, least, where", [
    ([40, -10, -20, -30, -25, -40], 25, 10 ** 2.5),
    ([40, -10, -35, -30, -25, -20], 22.5, 10 ** 4.5),
])
def test_least_gain_margin_of_several_phase_crossovers(decibels, least, where):
    phases = [0, -90, -170, -190, -170, -190]
    figures = study.margins([1, 10, 100, 1e3, 1e4, 1e5], polar(decibels, phases))
    assert figures["gain_margin_db"] == pytest.approx(least)
    assert figures["crossover_hz"] == pytest.approx(where)


@pytest.mark.parametrize("response", [poles(1e9, 100), poles(0.5, 100)])
def test_no_unity_crossing_in_the_sweep(response):
    with pytest.raises(RunError, match="does not cross unity"):
        study.margins(*sweep(response))


def test_positive_feedback_at_dc():
    figures = study.margins(*sweep(poles(-1000, 100)))
    assert not figures["dc_positive"]
    assert figures["phase_margin_deg"] is None
    assert any("positive feedback" in reason for reason in study.verdict(figures, 3.0, 1.0))


@pytest.mark.parametrize("phase, flat", [(study.FLAT_DEG - 0.1, True), (study.FLAT_DEG + 0.1, False),
                                         (180 - study.FLAT_DEG + 0.1, True), (180 - study.FLAT_DEG - 0.1, False)])
def test_first_point_must_be_flat(phase, flat):
    gains = [cmath.exp(-1j * math.radians(phase)) * 100, 0.01]
    if flat:
        assert abs(study.dc_gain([1, 1e9], gains)) == pytest.approx(100)
    else:
        with pytest.raises(RunError, match="does not start at DC"):
            study.dc_gain([1, 1e9], gains)


@pytest.mark.parametrize("frequencies, gains", [
    ([1], [10]),
    ([1, 10], [10]),
    ([10, 1], [10, 0.1]),
    ([1, 1], [10, 0.1]),
    ([0, 1], [10, 0.1]),
    ([1, 10], [10, complex(math.nan, 0)]),
    ([1, 10], [10, 0]),
])
def test_garbled_sweeps(frequencies, gains):
    with pytest.raises(RunError):
        study.margins(frequencies, gains)


# phase split at the unity-gain frequency

def split_sweep(amplifier_lag, core_lag, unity=1e5):
    """Three points around unity, A1 an integrator with the given extra lag, the core a gain of -1
    with the given lag."""
    frequencies = [unity / 1.1, unity, unity * 1.1]
    drive = 1.0
    pbias = cmath.exp(-1j * math.radians(90 + amplifier_lag))
    core = -pbias * cmath.exp(-1j * math.radians(core_lag))
    values = {"ga": [-drive / 2] * 3, "gb": [drive / 2] * 3, "pbias": [pbias] * 3,
              "a": [-core / 2] * 3, "b": [core / 2] * 3}
    return frequencies, values


@pytest.mark.parametrize("amplifier_lag, core_lag", [(14.0, 15.0), (15.0, 14.0), (-5.0, 40.0)])
def test_phase_split(amplifier_lag, core_lag):
    found = study.phase_split(*split_sweep(amplifier_lag, core_lag), 1e5)
    assert found == (pytest.approx(amplifier_lag), pytest.approx(core_lag))
    # the margin is what the two lags leave of 90 degrees
    frequencies, values = split_sweep(amplifier_lag, core_lag)
    gain = study.transfer("total", values)[1]
    assert 180 + math.degrees(cmath.phase(gain)) == pytest.approx(90 - amplifier_lag - core_lag)


def test_phase_split_takes_the_nearest_point():
    frequencies, values = split_sweep(10.0, 10.0)
    values["pbias"][0] = values["pbias"][0] * cmath.exp(-1j * math.radians(30))
    values["pbias"][2] = values["pbias"][2] * cmath.exp(-1j * math.radians(50))
    assert study.phase_split(frequencies, values, 1.04e5)[0] == pytest.approx(10.0)
    assert study.phase_split(frequencies, values, 0.94e5)[0] == pytest.approx(40.0)
    assert study.phase_split(frequencies, values, 1.06e5)[0] == pytest.approx(60.0)


def test_phase_split_refuses_a_bad_sweep():
    frequencies, values = split_sweep(10.0, 10.0)
    with pytest.raises(RunError, match="outside"):
        study.phase_split(frequencies, values, 1e6)
    values["pbias"][1] = 0
    with pytest.raises(RunError):
        study.phase_split(frequencies, values, 1e5)
    frequencies, values = split_sweep(10.0, 10.0)
    values["a"][1] = values["b"][1]
    with pytest.raises(RunError, match="no signal"):
        study.phase_split(frequencies, values, 1e5)


# verdict

@pytest.mark.parametrize("negative, positive, passes", [(3.0, 2.9, True), (2.9, 3.0, False), (3.0, 3.0, False)])
def test_negative_loop_must_dominate(negative, positive, passes):
    assert (study.verdict(passing_total(), negative, positive) == []) is passes
    assert (study.verdict(passing_total(), complex(-negative), positive) == []) is passes


@pytest.mark.parametrize("dc_db, passes", [(0.01, True), (-0.01, False), (0.0, False)])
def test_dc_gain_above_0_db(dc_db, passes):
    assert (study.verdict(passing_total(dc_db=dc_db), 3.0, 1.0) == []) is passes


@pytest.mark.parametrize("margin, passes", [(45.01, True), (45.0, True), (44.99, False), (None, False)])
def test_phase_margin_limit(margin, passes):
    assert (study.verdict(passing_total(phase_margin_deg=margin), 3.0, 1.0) == []) is passes


@pytest.mark.parametrize("millivolts, passes", [(study.R1_MIN_MV + 0.1, True), (study.R1_MIN_MV - 0.1, False)])
def test_operating_point_must_be_the_running_core(millivolts, passes):
    if passes:
        study.check_operating_point({"r1_mv": millivolts}, "tt")
    else:
        with pytest.raises(RunError, match="diodes-off"):
            study.check_operating_point({"r1_mv": millivolts}, "tt")


# sign conventions

def test_signs_of_the_three_runs():
    # GB up raises PBIAS, which lowers B by more than A
    values = {"a": [-0.2], "b": [-0.8], "ga": [-0.5], "gb": [0.5]}
    assert study.transfer("total", values) == [pytest.approx(0.6)]
    assert study.transfer("negative", {"a": [-0.3], "b": [-2.0], "ga": [0], "gb": [1]}) == [pytest.approx(2.0)]
    # GA up lowers PBIAS, which raises A: a positive loop, taken with its own sign
    assert study.transfer("positive", {"a": [0.7], "b": [1.9], "ga": [1], "gb": [0]}) == [pytest.approx(0.7)]


def test_no_test_signal():
    with pytest.raises(RunError, match="no test signal"):
        study.transfer("negative", {"a": [0.1], "b": [0.2], "ga": [1], "gb": [0]})
    with pytest.raises(RunError, match="unknown run"):
        study.transfer("common", {"a": [0.1], "b": [0.2], "ga": [1], "gb": [1]})


# wrdata files

HEADER = " frequency       v(a)            v(a)            v(b)            v(b)            v(ga)           v(ga)" \
         "           v(gb)           v(gb)           v(pbias)        v(pbias)\n"
ROW = " 1.0e+00 -1.0e-01 0.0e+00 -4.0e-01 1.0e-02 -5.0e-01 0.0e+00 5.0e-01 0.0e+00 9.0e+02 -1.0e+01\n"


def test_read_sweep(tmp_path):
    path = tmp_path / "tt_total.txt"
    path.write_text(HEADER + ROW + " 1.0e+01 -9.0e-02 0.0e+00 -3.0e-01 2.0e-02 -5.0e-01 0.0e+00 5.0e-01 0.0e+00"
                                   " 8.0e+02 -9.0e+01\n")
    frequencies, values = study.read_sweep(path)
    assert frequencies == [1.0, 10.0]
    assert values["b"][0] == complex(-0.4, 0.01)
    assert values["gb"] == [0.5, 0.5]
    assert values["pbias"][1] == complex(800, -90)


@pytest.mark.parametrize("text", [
    "",
    " frequency v(a) v(a)\n 1.0 0.1 0.0\n",
    HEADER.replace(" v(pbias)", "", 2) + ROW,
    HEADER + " 1.0e+00 -1.0e-01 0.0e+00 -4.0e-01\n",
    HEADER + ROW.replace("-1.0e+01", "zero"),
    HEADER + ROW.replace("-1.0e+01", "nan"),
])
def test_garbled_sweep_files(tmp_path, text):
    path = tmp_path / "tt_total.txt"
    path.write_text(text)
    with pytest.raises(RunError):
        study.read_sweep(path)


def test_missing_sweep_file(tmp_path):
    with pytest.raises(RunError, match="no AC output"):
        study.read_sweep(tmp_path / "tt_total.txt")


# study copy of the netlist

NETLIST = """* a bandgap
.subckt bandgap VDD VSS VBG PBIAS
XM1_1 DM1 PBIAS VDD VDD sg13_lv_pmos w=20u l=20u ng=1
XM1C A VC DM1 VDD sg13_lv_pmos w=20u l=2u ng=1
XM2_1 B PBIAS VDD VDD sg13_lv_pmos w=20u l=20u ng=1
XR1_1 B QB VSS rppd w=1u l=8u
XMA1 D1 B TAIL VSS sg13_lv_nmos w=10u l=20u ng=1
XMA1C N1 B D1 VSS sg13_lv_nmos w=80u l=1u ng=4
XMA2 D2 A TAIL VSS sg13_lv_nmos w=10u l=20u ng=1
XMA2C PBIAS A D2 VSS sg13_lv_nmos w=80u l=1u ng=4
XML2 PBIAS N1 VDD VDD sg13_lv_pmos w=4u l=10u ng=1
XM4 NB PBIAS VDD VDD sg13_lv_pmos w=8u l=10u ng=1
XMB NB NB VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XQS_1 CS A VSS VSS npn13G2 Nx=1
.ends
"""


def test_gates_moved_and_loads_kept():
    text, moved = study.study_netlist(study.kept_lines(NETLIST))
    lines = text.splitlines()
    assert moved == {"1": ["XMA1", "XMA1C"], "2": ["XMA2", "XMA2C"]}
    assert ".subckt bandgap_open VDD VSS VBG PBIAS A B QB GA GB" in lines
    assert "XMA1 D1 GB TAIL VSS sg13_lv_nmos w=10u l=20u ng=1" in lines
    assert "XMA2C PBIAS GA D2 VSS sg13_lv_nmos w=80u l=1u ng=4" in lines
    assert "XQS_1 CS A VSS VSS npn13G2 Nx=1" in lines
    assert "Xload_MA2C load_MA2C_d A load_MA2C_s VSS sg13_lv_nmos w=80u l=1u ng=4" in lines
    assert "Eload_MA2C_d load_MA2C_d VSS PBIAS VSS 1" in lines
    assert lines[-1] == ".ends"
    bare, _ = study.study_netlist(study.kept_lines(NETLIST), gate_loads=False)
    assert "load_" not in bare


def test_every_finger_of_the_cell_pair_is_moved():
    text, moved = study.study_netlist(study.kept_lines(study.NETLIST.read_text()))
    for side, node in (("1", "GB"), ("2", "GA")):
        assert sorted(moved[side]) == sorted([f"XMA{side}_{c}{finger}" for c in (1, 2) for finger in "abcdef"]
                                             + [f"XMA{side}C"])
        gates = {line.split()[2] for line in text.splitlines() if line.split()[:1] and line.split()[0] in moved[side]}
        assert gates == {node}


def test_drop_an_instance():
    lines = study.kept_lines(NETLIST, ["XM1"])
    assert not any(line.startswith("XM1_") for line in lines)
    assert any(line.startswith("XM1C") for line in lines)
    with pytest.raises(RunError, match="XMZ"):
        study.kept_lines(NETLIST, ["XMZ"])


def test_devices_for_the_operating_point():
    names = [device[0] for device in study.op_devices(study.kept_lines(NETLIST))]
    assert names == ["XM1_1", "XM2_1", "XMA2C", "XML2", "XM4", "XM1C", "XMA1", "XMA1C", "XMA2"]


SIDE_2 = ["XMA2 D2 A TAIL VSS sg13_lv_nmos w=10u l=20u ng=1\n", "XMA2C PBIAS A D2 VSS sg13_lv_nmos w=80u l=1u ng=4\n"]


@pytest.mark.parametrize("changes, message", [
    ([("XMA2 D2 A TAIL", "XMA2 D2 B TAIL")], "gate on A"),
    ([(line, "") for line in SIDE_2], "gate on A"),
    ([(".subckt bandgap VDD VSS VBG PBIAS", ".subckt bandgap VDD VSS VBG")], "ports"),
    ([(".subckt bandgap VDD", ".subckt other VDD")], "one .subckt bandgap"),
    ([("XM1_1 DM1 PBIAS", "XM1_1 sg13_lv_pmos w=1u")], "cannot read"),
])
def test_netlists_the_study_cannot_break(changes, message):
    text = NETLIST
    for old, new in changes:
        text = text.replace(old, new)
    with pytest.raises(RunError, match=message):
        study.study_netlist(study.kept_lines(text))


def test_deck_runs_one_thread_and_three_sweeps():
    text = study.deck("tt")
    assert "set num_threads=1" in text
    assert text.count("\nac dec ") == 3
    for kind in study.KINDS:
        assert f"wrdata tt_{kind}.txt v(a) v(b) v(ga) v(gb) v(pbias)" in text


def test_table_for_rest():
    text = study.table([["Corner", "Verdict"], ["tt", "pass"]])
    assert text.splitlines() == ["======  =======", "Corner  Verdict", "======  =======", "tt      pass",
                                 "======  ======="]


# one run on the netlist: the total loop is the negative minus the positive loop

def test_superposition_at_tt(tmp_path):
    shutil.copy(study.runner.kit_models() / ".spiceinit", tmp_path / ".spiceinit")
    text, _ = study.study_netlist(study.kept_lines(study.NETLIST.read_text()))
    netlist = tmp_path / "bandgap_open.spice"
    netlist.write_text(text)
    result = study.run_corner(tmp_path, "tt", netlist)
    total = 10 ** (result["total"]["dc_db"] / 20)
    assert result["total"]["dc_positive"]
    assert total == pytest.approx(abs(result["negative"]) - abs(result["positive"]), rel=0.01)
