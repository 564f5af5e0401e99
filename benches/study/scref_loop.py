#!/usr/bin/env python3
"""Loop gain of A2 around M5 and X in scref, broken at M5's gates, with the SC resistors replaced by their
equivalent resistance, at the five corners and with Cx at its drawn value and 10% either side."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402
import scref_e  # noqa: E402
from runner import RunError  # noqa: E402

CELL = scref_e.CELL
CLOCK = scref_e.CLOCK
BANDGAP = runner.ROOT / "cells" / "bandgap.spice"
STUDY = "scref_loop"
scref = scref_e.scref

# limits
PHASE_MARGIN_MIN_DEG = 45.0
# The first point stands for DC only while the dominant pole is well above it.
FLAT_DEG = 5.0
# X further than this from VBG means A2 sits at a rail and the operating point is not the working loop.
OFFSET_MAX_MV = 10.0

# simulator settings
START_HZ = 1.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 40
IOUT_V = 0.6
OPTIONS = "option klu rshunt=1e14"
NODESET = (".nodeset v(xref.x)=0.6 v(vbg)=0.6 v(xref.g5)={vdd-0.55} v(xref.pbias)={vdd-0.55} "
           "v(xref.xbg.s)={vdd} v(xref.xbg.sb)=0")

CORNERS = scref_e.CORNERS
CX_FACTORS = (0.9, 1.0, 1.1)

# the switched part: Ca, Cb and the dummies, the switches and their drivers, with their counts in the cell
SWITCHED = {
    r"XCA_\d+": scref.CAP_UNITS,
    r"XCB_\d+": scref.CAP_UNITS,
    r"XCD_\d+": scref.CAP_DUMMIES,
    r"XSA_\d+": scref.SWITCH_X_FINGERS,
    r"XSB_\d+": scref.SWITCH_X_FINGERS,
    r"XG[AB]": 2,
    r"XI[1-4][PN]": 8,
}
SWITCHED_NODES = ("A", "B", "PHI1", "PHI2", "P1B", "P1D", "P2B", "P2D")
PORTS = ".subckt scref VDD VSS PHI1 PHI2 IOUT VBG"

# breaks
# The AC source drives M5's gates alone, so they do not load G5 and the dummy stands in for them.
IDEAL = ["* loop broken at M5's gates, G5M on G5 at DC through the inductor and on the AC source above it",
         "Lbreak G5 G5M 1e9", "Cbreak G5M drive 1", "Vdrive drive VSS dc 0 ac 1"]
# A source in series lets A2 drive M5's gates through it as well as the dummy, so the ratio also holds the
# divider of G5's impedance against the gates'. Kept for comparison only.
SERIES = ["* loop broken at M5's gates by a source in series", "Vbreak G5M G5 dc 0 ac 1"]
# Voltage and current injection at the same cut, without the dummy, combined as Middlebrook did.
DOUBLE = ["* loop cut at M5's gates for voltage and current injection", "Vbreak G5M G5 dc 0 ac 1",
          "Iinject VSS G5M dc 0 ac 0"]
# A2's load in AC. At DC the dummy's gates sit on a copy of G5, so that their gate leakage does not load A2
# twice, and its drain follows X without loading it.
DUMMY = ["* dummy M5 on G5", "Egate GDC VSS G5 VSS 1", "Lgate GDC GD 1e9", "Cgate G5 GD 1", "Edrain XD VSS X VSS 1"]
BREAKS = {"ideal": (IDEAL, True), "series": (SERIES, True), "double": (DOUBLE, False)}

VOLTAGES = ["v(xref.g5)", "v(xref.g5m)"]
CURRENTS = ["i(v.xref.vbreak)"]

BENCH = """scref loop: A2 broken at M5's gates, the SC resistors replaced by 1 / (2 Ca Fref)
.param rsc={rsc}
{nodeset}
Vdd vdd 0 {{vdd}}
Vout iout 0 {iout_v}
Xref vdd 0 iout vbg scref_open
"""


# study copy of the netlist

def cx_units(factor):
    units = scref.CX_UNITS * factor
    if abs(units - round(units)) > 1e-9 or round(units) < 1:
        raise RunError(f"Cx of {scref.CX_UNITS} units times {factor:g} is not a whole number of units")
    return round(units)


def study_netlist(text, cx_factor=1.0, method="ideal"):
    """The cell with the switched part replaced by RSC from X to VSS, Cx scaled by whole units and M5's gates
    moved to G5M at the break."""
    if method not in BREAKS:
        raise RunError(f"unknown break {method!r}")
    out = []
    removed = {pattern: 0 for pattern in SWITCHED}
    cx = []
    m5 = []
    ports = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            out.append(line)
            continue
        name = words[0]
        gone = [pattern for pattern in SWITCHED if re.fullmatch(pattern, name)]
        if gone:
            removed[gone[0]] += 1
        elif line.strip() == PORTS:
            ports += 1
            out.append(".subckt scref_open VDD VSS IOUT VBG")
        elif re.fullmatch(r"XCX_\d+", name):
            cx.append(line)
        elif re.fullmatch(r"XM5_\d+", name):
            if words[1:5] != ["X", "G5", "VDD", "VDD"]:
                raise RunError(f"{name} is not on X, G5, VDD: {line.strip()}")
            m5.append(words)
            out.append(" ".join([name, "X", "G5M", *words[3:]]))
        elif line.strip().lower() == ".ends":
            out += equivalent_lines(cx, cx_factor, m5, method) + [line]
        else:
            out.append(line)

    if ports != 1:
        raise RunError(f"expected one line {PORTS!r}, found {ports}")
    wrong = [f"{count} {pattern}, not {SWITCHED[pattern]}" for pattern, count in removed.items()
             if count != SWITCHED[pattern]]
    if wrong:
        raise RunError("the switched part differs from the cell: " + "; ".join(wrong))
    left = [line for line in out if not line.startswith(("*", ".subckt"))
            and set(line.split()[1:]) & set(SWITCHED_NODES)]
    if left:
        raise RunError(f"still on a switched node: {left[0]}")
    return "\n".join(without_orphan_comments(out)) + "\n"


def equivalent_lines(cx, factor, m5, method):
    if len(cx) != scref.CX_UNITS or len({line.split(None, 1)[1] for line in cx}) != 1:
        raise RunError(f"expected {scref.CX_UNITS} equal Cx units, found {len(cx)}")
    if len(m5) != scref.M5_UNITS:
        raise RunError(f"expected {scref.M5_UNITS} M5 units, found {len(m5)}")
    body = cx[0].split(None, 1)[1]
    lines, dummy = BREAKS[method]
    lines = ["* hold capacitor, scaled by whole units",
             *[f"XCX_{k + 1} {body}" for k in range(cx_units(factor))],
             "* Ca and Cb as their equivalent resistance",
             "RSC X VSS {rsc}",
             *lines]
    if dummy:
        lines += DUMMY + [" ".join([f"XM5D_{k + 1}", "XD", "GD", *words[3:]]) for k, words in enumerate(m5)]
    return lines


def without_orphan_comments(lines):
    """Drops the cell's heading and every comment left with no device below it."""
    kept = ["* scref for the loop study, written by benches/study/scref_loop.py"]
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt"))
    for k, line in enumerate(lines[start:], start):
        following = lines[k + 1] if k + 1 < len(lines) else ""
        if line.startswith("*") and (not following.strip() or following.startswith("*")):
            continue
        kept.append(line)
    return kept


def equivalent_resistance(ca, fref):
    if not (ca > 0 and fref > 0):
        raise RunError(f"Ca of {ca!r} F and Fref of {fref!r} Hz must be positive")
    return 1 / (2 * ca * fref)


# deck

OP_NAMES = ["offset_mv", "tail_v", "g5_v"]


def deck(case, rsc, method="ideal"):
    lines = [BENCH.format(rsc=f"{rsc:.6g}", nodeset=NODESET, iout_v=f"{IOUT_V:g}"),
             ".control", "set num_threads=1", OPTIONS, "",
             "* operating point", "op",
             "let offset_mv = 1000 * (v(xref.x) - v(vbg))",
             "let tail_v = v(xref.tail)", "let g5_v = v(xref.g5)",
             "print offset_mv tail_v g5_v", "",
             "* loop gain", "set wr_singlescale", "set wr_vecnames",
             f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
             f"wrdata {case}.txt {' '.join(VOLTAGES)}"]
    if method == "double":
        lines += ["alter @v.xref.vbreak[acmag]=0", "alter @i.xref.iinject[acmag]=1",
                  f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
                  f"wrdata {case}_current.txt {' '.join(CURRENTS)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# reading the sweeps

def read_sweep(path, columns):
    """Frequency and the complex values of columns from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path.name}: no AC output written")
    rows = path.read_text().splitlines()
    expected = ["frequency"] + [column for column in columns for _ in (0, 1)]
    if not rows or rows[0].split() != expected:
        raise RunError(f"{path.name}: unexpected header {rows[0] if rows else 'none'!r}")
    frequencies = []
    values = {column: [] for column in columns}
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        if len(fields) != len(expected):
            raise RunError(f"{path.name}, line {number}: {len(fields)} columns, expected {len(expected)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path.name}, line {number}: cannot read {row!r}") from None
        if not all(math.isfinite(x) for x in numbers):
            raise RunError(f"{path.name}, line {number}: not a finite number in {row!r}")
        frequencies.append(numbers[0])
        for k, column in enumerate(columns):
            values[column].append(complex(numbers[1 + 2 * k], numbers[2 + 2 * k]))
    if not frequencies:
        raise RunError(f"{path.name}: no rows")
    return frequencies, values


def voltage_ratio(values):
    """-v(G5) / v(G5M), positive at DC for a negative loop."""
    gains = []
    for g5, g5m in zip(values["v(xref.g5)"], values["v(xref.g5m)"]):
        if g5m == 0:
            raise RunError("no test signal at M5's gates")
        gains.append(-g5 / g5m)
    return gains


def current_ratio(values):
    """Current into A2's side of the cut over the current into M5's gates, for 1 A injected at G5M."""
    ratios = []
    for into_g5 in values["i(v.xref.vbreak)"]:
        if into_g5 == 1:
            raise RunError("no injected current reaches M5's gates")
        ratios.append(into_g5 / (1 - into_g5))
    return ratios


def double_injection(voltage, current):
    """T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    if len(voltage) != len(current):
        raise RunError("the voltage and current sweeps differ in length")
    gains = []
    for tv, ti in zip(voltage, current):
        if tv + ti + 2 == 0:
            raise RunError("the voltage and current ratios cancel")
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return gains


# margins

def check_sweep(frequencies, gains):
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise RunError("a sweep needs at least two points and one gain a point")
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise RunError("frequencies must be positive and rise")
    if not all(math.isfinite(gain.real) and math.isfinite(gain.imag) and gain != 0 for gain in gains):
        raise RunError("a gain is zero or not finite")


def unwrapped_degrees(gains):
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        phase = math.degrees(cmath.phase(gain))
        phases.append(phase + 360 * round((phases[-1] - phase) / 360))
    return phases


def crossings(x, y, level):
    """Where y passes level between neighbouring points, as (x, t, k) with t the fraction from k to k+1."""
    found = []
    for k in range(len(y) - 1):
        if (y[k] > level) != (y[k + 1] > level):
            t = (level - y[k]) / (y[k + 1] - y[k])
            found.append((x[k] + t * (x[k + 1] - x[k]), t, k))
    return found


def margins(frequencies, gains):
    """DC gain, crossover and phase margin (the least over every unity crossing), and the least gain margin
    over every phase crossing of -180 degrees, if any, interpolated linearly in log frequency."""
    check_sweep(frequencies, gains)
    phases = unwrapped_degrees(gains)
    if abs(phases[0]) > FLAT_DEG:
        raise RunError(f"phase at {frequencies[0]:g} Hz is {phases[0]:.1f} deg, not a negative loop at DC")
    logs = [math.log10(f) for f in frequencies]
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    unity = crossings(logs, decibels, 0.0)
    if not unity:
        raise RunError(f"the loop gain does not cross unity between {frequencies[0]:g} and {frequencies[-1]:g} Hz")

    figures = {"dc_db": decibels[0], "crossover_hz": None, "phase_margin_deg": None,
               "gain_margin_db": None, "phase_crossing_hz": None}
    for x, t, k in unity:
        margin = 180 + phases[k] + t * (phases[k + 1] - phases[k])
        if figures["phase_margin_deg"] is None or margin < figures["phase_margin_deg"]:
            figures["phase_margin_deg"], figures["crossover_hz"] = margin, 10 ** x
    for x, t, k in crossings(logs, phases, -180.0):
        margin = -(decibels[k] + t * (decibels[k + 1] - decibels[k]))
        if figures["gain_margin_db"] is None or margin < figures["gain_margin_db"]:
            figures["gain_margin_db"], figures["phase_crossing_hz"] = margin, 10 ** x
    return figures


def passes(phase_margin_deg):
    return phase_margin_deg >= PHASE_MARGIN_MIN_DEG


def least_margin(results):
    """The case with the least phase margin among the judged results, and that margin."""
    judged = {case: result["phase_margin_deg"] for case, result in results.items() if isinstance(result, dict)}
    if not judged:
        raise RunError("no case was judged")
    case = min(judged, key=judged.get)
    return case, judged[case]


def check_operating_point(printed):
    for name in OP_NAMES:
        value = printed.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{name} is {value!r}, not a number")
    if abs(printed["offset_mv"]) > OFFSET_MAX_MV:
        raise RunError(f"X is {printed['offset_mv']:.1f} mV from VBG, so A2 is at a rail")
    return printed


# runs

def case_name(corner, factor):
    return f"{corner}_cx{round(100 * factor)}"


def netlist_name(factor):
    return f"scref_open_cx{round(100 * factor)}.spice"


def run_case(folder, corner, factor, rsc, method="ideal"):
    case = case_name(corner, factor)
    path = runner.write_deck(folder / f"{case}.sp", deck(case, rsc, method), runner.header(corner),
                             [folder / netlist_name(factor), BANDGAP])
    printed = check_operating_point(runner.run_one(path, OP_NAMES))
    frequencies, voltages = read_sweep(folder / f"{case}.txt", VOLTAGES)
    gains = voltage_ratio(voltages)
    if method == "double":
        current_frequencies, currents = read_sweep(folder / f"{case}_current.txt", CURRENTS)
        if current_frequencies != frequencies:
            raise RunError(f"{case}: the current sweep has other frequencies than the voltage sweep")
        gains = double_injection(gains, current_ratio(currents))
    return {**printed, **margins(frequencies, gains)}


def si(value, unit, digits=3):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g} {prefix}{unit}"
    return f"{value:.{digits}g} {unit}"


def result_row(corner, factor, result):
    label = [corner, f"{round(100 * factor)}%"]
    if isinstance(result, RunError):
        return label + ["", "", "", "", "", "", "", f"not judged: {result}"]
    gain = "none" if result["gain_margin_db"] is None else \
        f"{result['gain_margin_db']:.1f} dB at {si(result['phase_crossing_hz'], 'Hz')}"
    return label + [f"{result['dc_db']:.1f} dB", f"{result['crossover_hz'] / 1e3:.1f}",
                    f"{result['phase_margin_deg']:.1f}", gain, f"{result['offset_mv']:+.2f}",
                    f"{result['tail_v']:.3f}", f"{result['g5_v']:.3f}",
                    "pass" if passes(result["phase_margin_deg"]) else "fail"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, choices=(1, 2, 3, 4), help="ngspice processes at once")
    parser.add_argument("--break", dest="method", default="ideal", choices=list(BREAKS),
                        help="ideal: M5's gates on the AC source alone (the study's figures); series: a source "
                             "in series with the dummy kept; double: voltage and current injection, no dummy")
    arguments = parser.parse_args()

    if not BANDGAP.is_file():
        raise RunError(f"{BANDGAP} is missing")
    fref, _ = scref_e.clock_parameters(CLOCK.read_text())
    folder = runner.run_folder(STUDY)
    text = scref.netlist()
    for factor in CX_FACTORS:
        (folder / netlist_name(factor)).write_text(study_netlist(text, factor, arguments.method))
    units = scref_e.write_units(folder)

    # Ca at each corner
    caps = runner.run_parallel(lambda corner: scref_e.measure(folder, corner, runner.header(corner), units),
                               CORNERS, arguments.jobs)
    runner.raise_failures(caps)
    resistance = {corner: equivalent_resistance(caps[corner][0], fref) for corner in CORNERS}

    # loops
    keys = [(corner, factor) for corner in CORNERS for factor in CX_FACTORS]
    results = runner.run_parallel(lambda key: run_case(folder, *key, resistance[key[0]], arguments.method),
                                  keys, arguments.jobs)

    print(f"run folder {folder.relative_to(runner.ROOT)}, {arguments.method} break, script at "
          f"{runner.checkout_commit(Path(__file__))}, cells/scref.py at {runner.checkout_commit(CELL)}, "
          f"cells/bandgap.spice at {runner.checkout_commit(BANDGAP)}, fref {fref / 1e6:g} MHz from "
          f"benches/clock.inc\n")
    print(runner.table(["Corner", "Ca", "Cx drawn", "1 / (2 Ca Fref)"],
                       [[corner, f"{1e12 * caps[corner][0]:.5f} pF", f"{1e12 * caps[corner][1]:.4f} pF",
                         f"{resistance[corner] / 1e3:.3f} kohm"] for corner in CORNERS]))
    print()
    print(runner.table(["Corner", "Cx", "DC gain", "Crossover (kHz)", "Phase margin (deg)", "Gain margin",
                        "X - VBG (mV)", "TAIL (V)", "G5 (V)", "Verdict"],
                       [result_row(corner, factor, results[(corner, factor)]) for corner, factor in keys]))
    failures = [f"{case_name(*key)}: {result}" for key, result in results.items() if isinstance(result, RunError)]
    failures += [f"{case_name(*key)}: phase margin {result['phase_margin_deg']:.1f} deg"
                 for key, result in results.items() if isinstance(result, dict)
                 and not passes(result["phase_margin_deg"])]
    if any(isinstance(result, dict) for result in results.values()):
        (corner, factor), margin = least_margin(results)
        print(f"\nleast phase margin {margin:.1f} deg at {corner} with Cx at {round(100 * factor)}%, "
              f"limit {PHASE_MARGIN_MIN_DEG:g} deg")
    if failures:
        print()
        print("\n".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    runner.script(STUDY, main)
