#!/usr/bin/env python3
"""Mismatch spread of the bandgap's npn13G2 pair, from benches/study/npn_mismatch.sp over fixed seeds."""

import argparse
import csv
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402
from runner import RunError, parse  # noqa: E402, F401  (parse is tested through this module)

DECK = Path(__file__).resolve().with_name("npn_mismatch.sp")

R1 = 54e3
R2 = 375e3
R3 = 215e3
VBG = 0.6

# corner, hbt section, temperatures
CORNERS = [
    ("typ", "hbt_typ_mismatch", (-40, 27)),
    ("bcs", "hbt_bcs_mismatch", (-40,)),
]
TEMP_TAG = {-40: "m40", 27: "27"}


def header(models, hbt_section, seed):
    return [
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".lib {models}/cornerHBT.lib {hbt_section}",
        f".option seed={seed}",
    ]


def write_deck(folder, models, corner, hbt_section, seed):
    return runner.write_deck(folder / f"{corner}_seed{seed:03d}.sp", DECK.read_text(), header(models, hbt_section, seed))


def share_pct(dvbe, vbe1):
    vbg = [R3 / R1 * d + R3 / R2 * v for d, v in zip(dvbe, vbe1)]
    return 100 * statistics.stdev(vbg) / VBG


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=30, help="seeds 1 to N (default 30)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once")
    args = parser.parse_args()
    if args.seeds < 2:
        parser.error("a sigma needs at least 2 seeds")

    models = runner.kit_models() / "models"
    folder = runner.run_folder("npn_mismatch")

    names = [f"{figure}_{TEMP_TAG[temp]}" for temp in (-40, 27) for figure in ("dvbe", "vbe1")]
    decks = {(corner, seed): write_deck(folder, models, corner, section, seed)
             for corner, section, _ in CORNERS for seed in range(1, args.seeds + 1)}
    results = runner.run_parallel(lambda key: runner.run_one(decks[key], names), decks, args.jobs)
    runner.raise_failures(results)

    rows = []
    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "seed", "dvbe_v", "vbe1_v"])
        for corner, _, temps in CORNERS:
            for temp in temps:
                tag = TEMP_TAG[temp]
                dvbe = [results[(corner, seed)][f"dvbe_{tag}"] for seed in range(1, args.seeds + 1)]
                vbe1 = [results[(corner, seed)][f"vbe1_{tag}"] for seed in range(1, args.seeds + 1)]
                for seed, d, v in zip(range(1, args.seeds + 1), dvbe, vbe1):
                    writer.writerow([corner, temp, seed, f"{d:.7e}", f"{v:.7e}"])
                rows.append((corner, temp, dvbe, vbe1))

    # Equal values for every seed mean the mismatch sections did not draw.
    for corner, temp, dvbe, _ in rows:
        if len(set(dvbe)) == 1:
            raise RunError(f"{corner} at {temp} C: every seed gave Delta-Vbe {dvbe[0]:.6e} V, so mismatch is off")

    print(f"run folder {folder.relative_to(runner.ROOT)}, seeds 1 to {args.seeds}, ngspice one thread a run")
    print(f"npn share of Iref sigma = sigma(R3/R1 dDeltaVbe + R3/R2 dVbe1) / {VBG} V, R1 {R1 / 1e3:g}k R2 {R2 / 1e3:g}k R3 {R3 / 1e3:g}k")
    print()
    print(f"{'corner':6} {'temp_C':>6} {'dvbe_mean_mV':>12} {'dvbe_sigma_mV':>13} {'vbe1_mean_V':>11} {'vbe1_sigma_mV':>13} {'npn_share_pct':>13}")
    for corner, temp, dvbe, vbe1 in rows:
        print(
            f"{corner:6} {temp:6d} {1e3 * statistics.mean(dvbe):12.3f} {1e3 * statistics.stdev(dvbe):13.3f}"
            f" {statistics.mean(vbe1):11.4f} {1e3 * statistics.stdev(vbe1):13.3f} {share_pct(dvbe, vbe1):13.3f}"
        )
    print()
    for corner, temp, dvbe, vbe1 in rows:
        correlation = statistics.correlation(dvbe, vbe1)
        print(f"{corner} {temp} C correlation of Delta-Vbe and Vbe1 = {correlation:.3f}")
    return 0


if __name__ == "__main__":
    runner.script("npn_mismatch", main)
