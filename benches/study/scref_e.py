#!/usr/bin/env python3
"""The term e of Iref = 2 Vbg Ca Fref (1 + e) that the sawtooth on X adds, with Ca and Cx measured on the units
that cells/scref.py types out, at the five corners and at tt over temperature."""

import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402
from runner import RunError  # noqa: E402

CELL = runner.ROOT / "cells" / "scref.py"
CLOCK = runner.ROOT / "benches" / "clock.inc"
STUDY = "scref_e"

spec = importlib.util.spec_from_file_location("scref", CELL)
scref = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scref)

# limits
E_MOVE_MAX = 0.002

# simulator settings
X_V = 0.6
CAP_HZ = 1e6

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold_fastpassives", "ff_hot_slowpassives")
REFERENCE = "tt"
TEMPERATURES_C = (-40, 0, 27, 85, 125)

# one group of Ca and the hold capacitor, as the cell types them out
UNITS = {
    "ca": (r"XCA_\d+", ["A", "VSS"], scref.CAP_UNITS),
    "cx": (r"XCX_\d+", ["X", "VSS"], scref.CX_UNITS),
}

BENCH = """scref e: Ca and Cx from one ac point at {x_v} V
Vca ca 0 dc {x_v} ac 1
Xca ca 0 scref_ca
Vcx cx 0 dc {x_v} ac 1
Xcx cx 0 scref_cx
"""


def temperature_case(temp):
    return f"tt_{temp}c".replace("-", "m")


def cases():
    """Process, vdd, temperature and passives of every point, the five corners first."""
    found = {corner: runner.CORNERS[corner] for corner in CORNERS}
    process, vdd, reference_temp, passives = runner.CORNERS[REFERENCE]
    for temp in TEMPERATURES_C:
        if temp != reference_temp:
            found[temperature_case(temp)] = (process, vdd, temp, passives)
    return found


CASES = cases()


# clock

def clock_parameters(text):
    """fref and tno from the .param lines of the clock include."""
    values = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if len(words) < 2 or words[0].lower() != ".param":
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", words[1]):
            name = name.lower()
            if name not in ("fref", "tno"):
                continue
            if name in values:
                raise RunError(f"{name} is set twice in the clock include")
            if not runner.NUMBER.match(value):
                raise RunError(f"cannot read {name}={value} in the clock include")
            values[name] = float(value)
    missing = [name for name in ("fref", "tno") if name not in values]
    if missing:
        raise RunError(f"the clock include sets no {', '.join(missing)}")
    if not values["fref"] > 0 or not values["tno"] >= 0:
        raise RunError(f"fref of {values['fref']:g} Hz or tno of {values['tno']:g} s is not usable")
    return values["fref"], values["tno"]


def gap_share(fref, tno):
    """s = 2 tno Fref, the share of a period that the two non-overlap gaps take."""
    share = 2 * tno * fref
    if not 0 <= share < 1:
        raise RunError(f"the non-overlap takes {share:.3g} of the period")
    return share


# units from the cell netlist

def units(text):
    """The cap_cmim lines of one Ca group and of Cx, each checked for its nodes and count."""
    found = {role: [] for role in UNITS}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        for role, (pattern, nodes, _) in UNITS.items():
            if not re.fullmatch(pattern, words[0]):
                continue
            if words[1:4] != [*nodes, "cap_cmim"]:
                raise RunError(f"{words[0]} is not a cap_cmim on {' '.join(nodes)}: {line.strip()}")
            found[role].append(line.strip())
    for role, (_, _, count) in UNITS.items():
        if len(found[role]) != count:
            raise RunError(f"{len(found[role])} {role} units in the scref netlist, not {count}")
    return found


def units_netlist(found):
    return "\n".join([".subckt scref_ca A VSS", *found["ca"], ".ends",
                      ".subckt scref_cx X VSS", *found["cx"], ".ends"]) + "\n"


# deck

def deck():
    lines = [BENCH.format(x_v=f"{X_V:g}"), ".control", "set num_threads=1",
             f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
             f"let ca_f = -imag(i(vca)) / (2 * pi * {CAP_HZ:g})",
             f"let cx_f = -imag(i(vcx)) / (2 * pi * {CAP_HZ:g})",
             "print ca_f cx_f", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance(printed, name):
    value = printed.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"{name} is {value!r}, not a number")
    if not value > 0:
        raise RunError(f"{name} of {value!r} F is not positive")
    return value


def measure(folder, case, header_lines, netlist):
    """Ca and Cx in farads from one ac run of the units under the given kit lines."""
    path = runner.write_deck(folder / f"{case}_caps.sp", deck(), header_lines, [netlist])
    printed = runner.run_one(path, ["ca_f", "cx_f"])
    return capacitance(printed, "ca_f"), capacitance(printed, "cx_f")


def write_units(folder):
    netlist = folder / "scref_caps.spice"
    netlist.write_text(units_netlist(units(scref.netlist())))
    return netlist


# figures

def sawtooth_term(ca, cx, share):
    """e from 1 + e = 1 / (1 - Ca (1 - s)^2 / (2 (Ca + Cx)) + Ca s^2 / (2 Cx))."""
    if not (ca > 0 and cx > 0):
        raise RunError(f"Ca of {ca!r} F and Cx of {cx!r} F must both be positive")
    denominator = 1 - ca * (1 - share) ** 2 / (2 * (ca + cx)) + ca * share ** 2 / (2 * cx)
    return 1 / denominator - 1


def largest_move(values, reference):
    """The case whose e lies farthest from the reference case's, and its signed move."""
    if reference not in values:
        raise RunError(f"no value at {reference}")
    base = values[reference]
    case = max(values, key=lambda name: abs(values[name] - base))
    return case, values[case] - base


def within_limit(move):
    return abs(move) < E_MOVE_MAX


# runs

def describe(case):
    process, vdd, temp, passives = CASES[case]
    return f"{process}, {passives}, {temp} C"


def points(move):
    """A move of e in percentage points, with a rounded -0 shown as +0."""
    return f"{round(100 * move, 4) + 0.0:+.4f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, choices=(1, 2, 3, 4), help="ngspice processes at once")
    arguments = parser.parse_args()

    fref, tno = clock_parameters(CLOCK.read_text())
    share = gap_share(fref, tno)
    folder = runner.run_folder(STUDY)
    netlist = write_units(folder)

    def run(case):
        return measure(folder, case, runner.model_header(*CASES[case]), netlist)

    results = runner.run_parallel(run, list(CASES), arguments.jobs)
    runner.raise_failures(results)
    terms = {case: sawtooth_term(ca, cx, share) for case, (ca, cx) in results.items()}
    worst, move = largest_move(terms, REFERENCE)

    print(f"run folder {folder.relative_to(runner.ROOT)}, script at {runner.checkout_commit(Path(__file__))}, "
          f"cells/scref.py at {runner.checkout_commit(CELL)}, benches/clock.inc at {runner.checkout_commit(CLOCK)}")
    print(f"fref {fref / 1e6:g} MHz, tno {tno * 1e9:g} ns, s = {share:.4g}\n")
    rows = []
    for case, (ca, cx) in results.items():
        rows.append([case, describe(case), f"{1e12 * ca:.5f} pF", f"{1e12 * cx:.4f} pF", f"{cx / ca:.4f}",
                     f"{100 * terms[case]:.4f}%", points(terms[case] - terms[REFERENCE])])
    print(runner.table(["Case", "Corner", "Ca", "Cx", "Cx/Ca", "e", "Move (points)"], rows))
    passed = within_limit(move)
    print(f"\nlargest move of e against {describe(REFERENCE)}: {points(move)} points at {worst}, "
          f"limit {100 * E_MOVE_MAX:g}: {'pass' if passed else 'fail'}")
    return 0 if passed else 1


if __name__ == "__main__":
    runner.script(STUDY, main)
