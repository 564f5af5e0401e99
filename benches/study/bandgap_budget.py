#!/usr/bin/env python3
"""Mismatch budget of the bandgap: sigma of VBG with every device's mismatch on, then one group at a time."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402
from runner import RunError  # noqa: E402

NETLIST = runner.ROOT / "cells" / "bandgap.spice"
DECK = Path(__file__).resolve().with_name("bandgap_budget.sp")
FIGURES = ["vbg_v", "vbe1_v", "offset_v"]

# Groups by instance name in report order. Rest takes every instance that no pattern claims.
GROUPS = {
    "npn": r"XQ[12]_",
    "A1": r"XM[AL]",
    "M1:M2": r"XM[12][_C]",
    "M3": r"XM3[_C]",
    "resistors": r"XR",
}
REST = "rest"
ALL = "all"

# hand gains into VBG (sukprim design review, finding R3-1)
GAIN_Q1 = 5.6
GAIN_Q2 = 5.0
GAIN_OFFSET = 5.9

# npn13G2: emission coefficient and the mismatch sigma of each unit's saturation current
NF = 1.018
UNIT_IS_SIGMA = 0.1
BOLTZMANN_EV = 8.617333262e-5


def group_of(name):
    for group, pattern in GROUPS.items():
        if re.match(pattern, name, re.IGNORECASE):
            return group
    return REST


def instances(lines):
    """Instance name and the index of its last physical line, for every X line of the bandgap subckt."""
    found = []
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "bandgap":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            found.append([words[0], index])
        elif inside and keyword.startswith("+") and found and found[-1][1] == index - 1:
            found[-1][1] = index
    if not found:
        raise RunError("no instance of a bandgap subckt in the netlist")
    return [tuple(item) for item in found]


def append_parameter(line, parameter):
    # ngspice would read a parameter placed after an inline comment as part of the comment
    comment = re.search(r"\s+[;$]", line)
    if comment is None:
        return f"{line} {parameter}"
    return f"{line[:comment.start()]} {parameter}{line[comment.start():]}"


def isolate(text, keep):
    """The netlist with mm_ok=0 on every instance outside group keep, so only keep draws mismatch."""
    if keep != REST and keep not in GROUPS:
        raise RunError(f"unknown group {keep!r}")
    lines = text.splitlines()
    statements = instances(lines)
    if not any(group_of(name) == keep for name, _ in statements):
        raise RunError(f"no instance of group {keep} in the netlist")
    for name, last in statements:
        if re.search(r"\bmm_ok\s*=", lines[last], re.IGNORECASE):
            raise RunError(f"{name} already sets mm_ok")
        if group_of(name) != keep:
            lines[last] = append_parameter(lines[last], "mm_ok=0")
    return "\n".join(lines) + "\n"


def spread(values, where):
    if len(values) < 2:
        raise RunError(f"{where}: a sigma needs at least 2 samples, got {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{where}: sample {value!r} is not a number")
    return statistics.mean(values), statistics.stdev(values)


def drawn_spread(values, where):
    """As spread, for VBG, where equal samples mean the group drew no mismatch."""
    mean, sigma = spread(values, where)
    if len(set(values)) == 1:
        raise RunError(f"{where}: every sample gave {values[0]!r}, so its mismatch is off")
    return mean, sigma


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def gain(sigma_vbg, sigma_offset):
    if not sigma_offset > 0:
        raise RunError(f"offset sigma {sigma_offset!r} cannot divide")
    return sigma_vbg / sigma_offset


def thermal_voltage(temp_c):
    return BOLTZMANN_EV * (temp_c + 273.15)


def npn_hand_sigma(units_q1, units_q2, temp_c):
    """Sigma of VBG from the saturation current of each npn unit, through the hand gains of Q1 and Q2."""
    if units_q1 < 1 or units_q2 < 1:
        raise RunError(f"Q1 has {units_q1} units and Q2 {units_q2}")
    variance = (GAIN_Q1 * UNIT_IS_SIGMA) ** 2 / units_q1 + (GAIN_Q2 * UNIT_IS_SIGMA) ** 2 / units_q2
    return NF * thermal_voltage(temp_c) * math.sqrt(variance)


def count_units(text, pattern):
    return sum(1 for name, _ in instances(text.splitlines()) if re.match(pattern, name, re.IGNORECASE))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold_fastpassives", choices=sorted(runner.CORNERS))
    parser.add_argument("--seeds", type=int, default=30, help="seeds 1 to N (default 30)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once")
    args = parser.parse_args()
    if args.seeds < 2:
        parser.error("a sigma needs at least 2 seeds")

    # study netlists
    if not NETLIST.is_file():
        raise RunError(f"{NETLIST} is missing")
    text = NETLIST.read_text()
    runs = [ALL, *GROUPS, REST]
    folder = runner.run_folder("bandgap_budget")
    netlists = {}
    for run in runs:
        tag = re.sub(r"[^a-z0-9]", "", run.lower())
        netlists[run] = folder / f"bandgap_{tag}.spice"
        netlists[run].write_text(text if run == ALL else isolate(text, run))
    members = {run: sum(1 for name, _ in instances(text.splitlines()) if run == ALL or group_of(name) == run)
               for run in runs}

    # one operating point per group and seed
    deck_text = DECK.read_text()
    seeds = range(1, args.seeds + 1)
    decks = {}
    for run in runs:
        for seed in seeds:
            decks[(run, seed)] = runner.write_deck(folder / f"{netlists[run].stem}_seed{seed:03d}.sp", deck_text,
                                                   runner.header(args.corner, seed), [netlists[run]])
    results = runner.run_parallel(lambda key: runner.run_one(decks[key], FIGURES), decks, args.jobs)
    runner.raise_failures(results)

    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mismatch", "seed", *FIGURES])
        for (run, seed), values in results.items():
            writer.writerow([run, seed, *(f"{values[figure]:.7e}" for figure in FIGURES)])

    samples = {run: {figure: [results[(run, seed)][figure] for seed in seeds] for figure in FIGURES}
               for run in runs}
    stats = {run: {figure: (drawn_spread if figure == "vbg_v" else spread)(samples[run][figure], f"{run} {figure}")
                   for figure in FIGURES} for run in runs}

    # VBG spread per group
    rows = []
    for run in runs:
        mean, sigma = stats[run]["vbg_v"]
        rows.append([run, str(members[run]), f"{mean:.5f} V", f"{1e3 * sigma:.3f} mV", f"{100 * sigma / mean:.3f}%",
                     f"{1e3 * stats[run]['vbe1_v'][1]:.3f} mV", f"{1e3 * stats[run]['offset_v'][1]:.4f} mV"])
    group_sigmas = [stats[run]["vbg_v"][1] for run in runs if run != ALL]
    total = root_sum_square(group_sigmas)
    all_mean = stats[ALL]["vbg_v"][0]
    rows.append(["RSS of groups", "", "", f"{1e3 * total:.3f} mV", f"{100 * total / all_mean:.3f}%", "", ""])

    # hand comparison
    temp_c = runner.CORNERS[args.corner][2]
    units_q1 = count_units(text, r"XQ1_")
    units_q2 = count_units(text, r"XQ2_")
    npn_hand = npn_hand_sigma(units_q1, units_q2, temp_c)
    npn_sigma = stats["npn"]["vbg_v"][1]
    offset_sigma = stats["A1"]["offset_v"][1]
    a1_gain = gain(stats["A1"]["vbg_v"][1], offset_sigma)
    slope = statistics.linear_regression(samples["A1"]["offset_v"], samples["A1"]["vbg_v"]).slope
    hand_rows = [
        ["A1 offset sigma", "", f"{1e3 * offset_sigma:.4f} mV"],
        ["A1 gain, sigma(VBG) / sigma(offset)", f"{GAIN_OFFSET:g}", f"{a1_gain:.2f}"],
        ["A1 gain, fitted slope", f"{GAIN_OFFSET:g}", f"{slope:.2f}"],
        [f"npn sigma of VBG, Q1:Q2 = {units_q1}:{units_q2}", f"{1e3 * npn_hand:.3f} mV", f"{1e3 * npn_sigma:.3f} mV"],
        ["npn sigma of VBG over mean", f"{100 * npn_hand / all_mean:.3f}%", f"{100 * npn_sigma / all_mean:.3f}%"],
    ]

    print(f"run folder {folder.relative_to(runner.ROOT)}, corner {args.corner}, seeds 1 to {args.seeds}, "
          f"cells/bandgap.spice at {runner.checkout_commit(NETLIST)}")
    print()
    print(runner.table(["Mismatch on", "Instances", "VBG mean", "VBG sigma", "Sigma over mean", "Vbe1 sigma", "Offset sigma"], rows))
    print()
    print(f"hand npn figure: nf {NF} VT at {temp_c} C, gains {GAIN_Q1} (Q1) and {GAIN_Q2} (Q2), "
          f"{100 * UNIT_IS_SIGMA:g}% Is sigma a unit")
    print()
    print(runner.table(["Figure", "Hand", "Measured"], hand_rows))
    return 0


if __name__ == "__main__":
    runner.script("bandgap_budget", main)
