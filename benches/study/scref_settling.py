#!/usr/bin/env python3
"""Settling and channel charge of one scref SC-resistor group between an ideal X at 0.6 V and VSS, switched by
the clock of benches/clock.inc."""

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
STUDY = "scref_settling"

spec = importlib.util.spec_from_file_location("scref", CELL)
scref = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scref)

# limits
X_V = 0.6
LIMIT = 1e-3
PLATE_START_LIMIT_V = 1e-3

# simulator settings
PHASES = 3
STEP_S = 10e-12
CAP_HZ = 1e6
# The default reltol of 1e-3 is as wide as the 0.1% being judged. Gear, because the trapezoidal rule rings
# the current of the ideal X source by about 0.9 uA from one step to the next on a settled plate.
OPTIONS = "option klu method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14"
# The end of an X phase is read this long before PHI2 falls through half of vdd, ahead of its 100 ps edge.
# Once the edge starts, it couples into the plate through I3 and the gates of SB.
END_LEAD_S = 0.1e-9

# process, vdd, temperature, passives, clock
SETTLING = {
    "ss_cold_fastpassives_1v08": ("ss", 1.08, -40, "bcs", 10e6),
    "ss_cold_fastpassives_1v32": ("ss", 1.32, -40, "bcs", 10e6),
    "tt_20mhz": ("tt", 1.2, 27, "typ", 20e6),
}
INJECTION = {
    "tt_cold": ("tt", 1.2, -40, "typ", 10e6),
    "tt": ("tt", 1.2, 27, "typ", 10e6),
    "tt_hot": ("tt", 1.2, 125, "typ", 10e6),
}
CASES = {**SETTLING, **INJECTION}

# We study Cb, because clock.inc starts with PHI1 high at t = 0. GB then holds B at VSS in the operating
# point, and Cb's first X phase opens with a real gate edge. Ca is the same group, a phase later.
GROUP = {
    "capacitor": (r"XCB_\d+", ["B", "VSS"], "cap_cmim", scref.CAP_UNITS),
    "switch to X": (r"XSB_\d+", ["B", "P2B", "X", "X"], "sg13_lv_pmos", scref.SWITCH_X_FINGERS),
    "switch to VSS": (r"XGB", ["B", "P1D", "VSS", "VSS"], "sg13_lv_nmos", 1),
    "driver": (r"XI[1-4][PN]", None, None, 8),
}

BENCH = """scref settling: one SC-resistor group between an ideal X at 0.6 V and VSS, clock at {fref}
Vx x_source 0 {x_v}
Vmeas x_source x 0
Vdd vdd 0 {vdd}
Xgroup vdd 0 phi1 phi2 x b scref_group
* the group's units alone, for Ca
Vcap cap 0 dc {x_v} ac 1
Xcap cap 0 scref_group_cap
"""


# group from the cell netlist

def group(text):
    """The lines of Cb, its two switches and the four drivers as the cell types them out, by role."""
    found = {role: [] for role in GROUP}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        for role, (pattern, nodes, model, _) in GROUP.items():
            if not re.fullmatch(pattern, words[0]):
                continue
            if nodes is not None and words[1:2 + len(nodes)] != [*nodes, model]:
                raise RunError(f"{words[0]} is not a {model} on {' '.join(nodes)}: {line.strip()}")
            found[role].append(line.strip())
    for role, (_, _, _, count) in GROUP.items():
        if len(found[role]) != count:
            raise RunError(f"{len(found[role])} lines for the {role} in the scref netlist, not {count}")
    return found


def group_netlist(found):
    body = [line for role in GROUP for line in found[role]]
    return "\n".join([".subckt scref_group VDD VSS PHI1 PHI2 X B", *body, ".ends",
                      ".subckt scref_group_cap B VSS", *found["capacitor"], ".ends"]) + "\n"


# deck

def printed_names(phases=PHASES):
    names = ["ca_f", "plate_start_v"]
    for phase in range(1, phases + 1):
        names += [f"gap_end_v_{phase}", f"settle_s_{phase}", f"charge_c_{phase}", f"step_v_{phase}"]
    return names


def deck(vdd, fref, phases=PHASES):
    stop = (phases + 0.25) / fref
    lines = [BENCH, f".param fref={fref:g} x_v={X_V:g}", "",
             ".control", "set num_threads=1", OPTIONS, "",
             "* Ca", f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
             f"let ca_f = -imag(i(vcap)) / (2 * pi * {CAP_HZ:g})", "print ca_f", "",
             "* phases", f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}",
             "let plate_start_v = v(b)[0]", "print plate_start_v",
             "let gap = v(x) - v(b)"]
    for phase in range(1, phases + 1):
        lines += [
            "",
            f"* X phase {phase}",
            f"meas tran edge_{phase} when v(xgroup.p2b)={vdd / 2:g} fall={phase}",
            f"meas tran fall_{phase} when v(phi2)={vdd / 2:g} fall={phase}",
            f"let end_{phase} = fall_{phase} - {END_LEAD_S:g}",
            # The plate after the PMOS turn-off is read as PHI1 starts to rise, before GB turns on.
            f"meas tran after_{phase} when v(phi1)={0.1 * vdd:g} rise={phase}",
            f"meas tran open_{phase} when v(phi1)={vdd / 2:g} fall={phase}",
            f"meas tran gap_{phase} find gap at=$&end_{phase}",
            f"meas tran before_v_{phase} find v(b) at=$&end_{phase}",
            f"meas tran after_v_{phase} find v(b) at=$&after_{phase}",
            f"meas tran charge_{phase} integ i(vmeas) from=$&open_{phase} to=$&after_{phase}",
            f"let outside_{phase} = (time ge edge_{phase}) * (time le end_{phase}) * (abs(gap) gt {LIMIT * X_V:g})",
            f"let gap_end_v_{phase} = gap_{phase}",
            f"let settle_s_{phase} = vecmax(time * outside_{phase}) - edge_{phase}",
            f"let charge_c_{phase} = charge_{phase}",
            f"let step_v_{phase} = after_v_{phase} - before_v_{phase}",
            f"print gap_end_v_{phase} settle_s_{phase} charge_c_{phase} step_v_{phase}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# figures

def number(printed, name):
    value = printed.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"{name} is {value!r}, not a number")
    return value


def settling_fraction(gap_v):
    return abs(gap_v) / X_V


def settles(fraction):
    return fraction < LIMIT


def figures(printed, phases=PHASES):
    """Ca, and for each X phase the plate's gap to X at its end as a fraction of X, the settle time (None if
    the plate is not within the limit by then), the charge from X and the charge left on the plate at the
    PMOS turn-off, both also against Ca X."""
    ca = number(printed, "ca_f")
    if not ca > 0:
        raise RunError(f"Ca of {ca!r} F is not positive")
    start = number(printed, "plate_start_v")
    if abs(start) > PLATE_START_LIMIT_V:
        raise RunError(f"the plate starts at {start:.4g} V, not discharged")
    rows = []
    for phase in range(1, phases + 1):
        fraction = settling_fraction(number(printed, f"gap_end_v_{phase}"))
        settle = number(printed, f"settle_s_{phase}")
        if settle <= 0:
            raise RunError(f"phase {phase}: the plate is within {LIMIT:.1%} of X at the gate edge")
        charge = number(printed, f"charge_c_{phase}")
        left = number(printed, f"step_v_{phase}") * ca
        rows.append({
            "phase": phase,
            "fraction": fraction,
            "settled": settles(fraction),
            "settle_s": settle if settles(fraction) else None,
            "charge_c": charge,
            "charge_excess": charge / (ca * X_V) - 1,
            "left_c": left,
            "left": left / (ca * X_V),
        })
    return ca, rows


# runs

def run_case(folder, case, netlist):
    process, vdd, temp, passives, fref = CASES[case]
    path = runner.write_deck(folder / f"{case}.sp", deck(vdd, fref),
                             runner.model_header(process, vdd, temp, passives), [CLOCK, netlist])
    return figures(runner.run_one(path, printed_names()))


def describe(case):
    process, vdd, temp, passives, fref = CASES[case]
    return f"{process}, {passives}, {temp} C, {vdd:.2f} V, {fref / 1e6:g} MHz"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, choices=(1, 2, 3, 4), help="ngspice processes at once")
    arguments = parser.parse_args()

    folder = runner.run_folder(STUDY)
    netlist = folder / "scref_group.spice"
    netlist.write_text(group_netlist(group(scref.netlist())))

    results = runner.run_parallel(lambda case: run_case(folder, case, netlist), list(CASES), arguments.jobs)

    print(f"run folder {folder.relative_to(runner.ROOT)}, script at {runner.checkout_commit(Path(__file__))}, "
          f"cells/scref.py at {runner.checkout_commit(CELL)}, benches/clock.inc at {runner.checkout_commit(CLOCK)}")
    rows = []
    failures = []
    for case, result in results.items():
        judged = case in SETTLING
        if isinstance(result, RunError):
            failures.append(f"{case}: {result}")
            rows.append([case, describe(case), "", "", "", "", "", "", "", "", "no run"])
            continue
        ca, phases = result
        for row in phases:
            if judged and not row["settled"]:
                failures.append(f"{case}: X phase {row['phase']} ends {row['fraction']:.3%} from X")
            settle = "not settled" if row["settle_s"] is None else f"{1e9 * row['settle_s']:.2f} ns"
            verdict = ("pass" if row["settled"] else "fail") if judged else "not judged"
            rows.append([case, describe(case), f"{1e12 * ca:.4f} pF", str(row["phase"]),
                         f"{1e6 * row['fraction']:.3g} ppm", settle, f"{1e15 * row['charge_c']:.2f} fC",
                         f"{100 * row['charge_excess']:+.3f}%", f"{1e15 * row['left_c']:+.3f} fC",
                         f"{100 * row['left']:+.3f}%", verdict])
    print()
    print(runner.table(["Case", "Corner", "Ca", "Phase", "Gap at end", "Settle", "Charge from X",
                        "Over Ca Vbg", "Left at turn-off", "Of Ca Vbg", "Verdict"], rows))
    if failures:
        print()
        print("\n".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    runner.script(STUDY, main)
