#!/usr/bin/env python3
"""Start-up and bandgap benches at corner crossings beyond the specification's corners, nominal models."""

import argparse
import csv
import math
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402
from runner import RunError  # noqa: E402

NETLIST = runner.ROOT / "cells" / "bandgap.spice"
BENCHES = {
    "bgstart": (runner.ROOT / "benches" / "bandgap_startup.sp", ["vbg_final_v", "tail_pct", "settle_us"]),
    "bandgap": (runner.ROOT / "benches" / "bandgap.sp", ["vbg_v", "isupply_ua", "line_pct", "drift_pct"]),
}
FIGURES = [figure for _, names in BENCHES.values() for figure in names]

# Crossings: process, vdd, temperature, passives. The cold ss with slow passives is also a named corner and
# runs once under that name.
CROSSINGS = {
    "ss_cold_typ": ("ss", 1.08, -40, "typ"),
    "fs_cold_typ": ("fs", 1.08, -40, "typ"),
    "fs_cold_slowpassives": ("fs", 1.08, -40, "wcs"),
    "ss_cold_slowpassives": ("ss", 1.08, -40, "wcs"),
    "sf_cold_typ": ("sf", 1.08, -40, "typ"),
    "ff_hot_fastpassives": ("ff", 1.08, 125, "bcs"),
}


def points():
    """Every crossing, then every named corner whose conditions no crossing has."""
    found = dict(CROSSINGS)
    for name, conditions in runner.CORNERS.items():
        if conditions not in found.values():
            found[name] = conditions
    return found


def bench_figures(name, bench, results):
    """The figures of one bench at one point, failing on a missing run or a missing or unreadable figure."""
    result = results.get((name, bench))
    if result is None:
        raise RunError(f"{name}: no {bench} run")
    if isinstance(result, RunError):
        raise RunError(f"{name}, {bench}: {result}")
    values = {}
    for figure in BENCHES[bench][1]:
        value = result.get(figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{name}, {bench}: no value for {figure}")
        values[figure] = value
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="netlist with the bandgap subckt (default cells/bandgap.spice)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once")
    args = parser.parse_args()
    start = time.monotonic()

    # netlist copy and two decks a point
    runner.read_netlist(args.netlist)
    commit = runner.checkout_commit(args.netlist)
    folder = runner.run_folder("bandgap_crossings")
    netlist = shutil.copy(args.netlist, folder / "netlist.spice")
    where = points()
    decks = {}
    for name, conditions in where.items():
        for bench, (deck, _) in BENCHES.items():
            decks[(name, bench)] = runner.write_deck(folder / f"{name}_{bench}.sp", deck.read_text(),
                                                     runner.model_header(*conditions), [netlist])

    results = runner.run_parallel(lambda key: runner.run_one(decks[key], BENCHES[key[1]][1]), decks, args.jobs)
    values = {name: {} for name in where}
    failures = []
    for name in where:
        for bench in BENCHES:
            try:
                values[name].update(bench_figures(name, bench, results))
            except RunError as error:
                failures.append(str(error))

    with open(folder / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "process", "vdd", "temp", "passives", *FIGURES])
        for name, figures in values.items():
            writer.writerow([name, *where[name], *(f"{figures[figure]:.7e}" if figure in figures else ""
                                                   for figure in FIGURES)])

    formats = {"settle_us": "{:.2f} us", "vbg_final_v": "{:.5f} V", "tail_pct": "{:.4f}%", "vbg_v": "{:.5f} V",
               "isupply_ua": "{:.2f} uA", "line_pct": "{:.4f}%", "drift_pct": "{:.3f}%"}
    rows = []
    for name, (process, vdd, temp, passives) in where.items():
        figures = values[name]
        rows.append([name, process, passives, f"{vdd:g} V", f"{temp:g} C",
                     *(formats[figure].format(figures[figure]) if figure in figures else "failed"
                       for figure in formats)])
    print(f"run folder {folder}")
    print(f"netlist {args.netlist.resolve()} at {commit}")
    print()
    print(runner.table(["Point", "MOS", "Passives", "Supply", "Temp", "Settle", "Settled VBG", "Tail", "VBG", "Supply current",
                 "Line", "Drift"], rows))
    print()
    print(f"wall time {time.monotonic() - start:.0f} s")
    if failures:
        raise RunError("\n".join(failures))
    return 0


if __name__ == "__main__":
    runner.script("bandgap_crossings", main)
