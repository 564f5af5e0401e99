#!/usr/bin/env python3
"""Mismatch sigma of VBG over mean at one corner, from a seed range apart from the seeds that signoff draws."""

import argparse
import csv
import math
import shutil
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402
from runner import RunError  # noqa: E402

NETLIST = runner.ROOT / "cells" / "bandgap.spice"
DECK = Path(__file__).resolve().with_name("bandgap_budget.sp")
FIGURES = ["vbg_v", "vbe1_v", "offset_v"]

FIRST_SEED = 10001
LAST_SEED = 10200
# signoff draws its samples with seeds 1 to 30, so a study that reuses them repeats its samples
SIGNOFF_SEEDS = range(1, 31)
BOUND_PCT = 0.54
CONFIDENCE = 0.90


def seed_range(first, last):
    seeds = range(first, last + 1)
    if len(seeds) < 2:
        raise RunError(f"seeds {first} to {last}: a sigma needs at least 2 samples")
    if first < 1:
        raise RunError(f"seed {first}: seeds start at 1")
    if first <= SIGNOFF_SEEDS[-1] and last >= SIGNOFF_SEEDS[0]:
        raise RunError(f"seeds {first} to {last} overlap signoff's seeds {SIGNOFF_SEEDS[0]} to {SIGNOFF_SEEDS[-1]}")
    return seeds


def sigma_over_mean(values):
    """Mean and sample sigma over mean in %, failing on too few, non-numeric or all-equal samples."""
    if len(values) < 2:
        raise RunError(f"a sigma needs at least 2 samples, got {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"sample {value!r} is not a number")
    if len(set(values)) == 1:
        raise RunError(f"every sample gave {values[0]!r}, so no mismatch was drawn")
    mean = statistics.mean(values)
    if not mean > 0:
        raise RunError(f"mean VBG {mean!r} is not above 0")
    return mean, 100 * statistics.stdev(values) / mean


def chi_square_quantile(probability, degrees):
    """Wilson-Hilferty: chi2_p(k) = k (1 - 2/(9k) + z_p sqrt(2/(9k)))^3, with z_p the normal quantile."""
    if not 0 < probability < 1 or degrees < 1:
        raise RunError(f"no chi-square quantile for p={probability} with {degrees} degrees of freedom")
    spread = 2 / (9 * degrees)
    z = statistics.NormalDist().inv_cdf(probability)
    return degrees * (1 - spread + z * math.sqrt(spread)) ** 3


def interval(figure, samples, confidence=CONFIDENCE):
    """Two-sided interval of sigma over mean from (n-1) s^2 / sigma^2 ~ chi2(n-1). The mean is taken as exact,
    since its own error is sigma/sqrt(n), a few hundredths of a per cent of VBG here."""
    if samples < 2:
        raise RunError(f"an interval needs at least 2 samples, got {samples}")
    degrees = samples - 1
    tail = (1 - confidence) / 2
    low = figure * math.sqrt(degrees / chi_square_quantile(1 - tail, degrees))
    high = figure * math.sqrt(degrees / chi_square_quantile(tail, degrees))
    return low, high


def above(figure, bound):
    if not bound > 0:
        raise RunError(f"bound {bound!r} must be above 0")
    return figure > bound


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold_fastpassives", choices=list(runner.CORNERS))
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED, help=f"default {FIRST_SEED}")
    parser.add_argument("--last-seed", type=int, default=LAST_SEED, help=f"default {LAST_SEED}")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="netlist with the bandgap subckt (default cells/bandgap.spice)")
    parser.add_argument("--bound", type=float, default=BOUND_PCT,
                        help=f"sigma over mean in %% that the figure must not pass (default {BOUND_PCT}). This is "
                             "the project's bound for this study at 200 samples, not a limit of the specification.")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once")
    args = parser.parse_args()
    if not args.bound > 0:
        parser.error(f"bound {args.bound} must be above 0")
    try:
        seeds = seed_range(args.first_seed, args.last_seed)
    except RunError as error:
        parser.error(str(error))
    start = time.monotonic()

    # netlist copy and one deck a seed
    runner.read_netlist(args.netlist)
    commit = runner.checkout_commit(args.netlist)
    folder = runner.run_folder("bandgap_sigma")
    netlist = shutil.copy(args.netlist, folder / "netlist.spice")
    deck_text = DECK.read_text()
    decks = {seed: runner.write_deck(folder / f"seed{seed}.sp", deck_text, runner.header(args.corner, seed),
                                     [netlist])
             for seed in seeds}

    results = runner.run_parallel(lambda seed: runner.run_one(decks[seed], FIGURES), seeds, args.jobs)
    failures = {seed: result for seed, result in results.items() if isinstance(result, RunError)}
    done = [seed for seed in seeds if seed not in failures]

    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", *FIGURES])
        for seed in done:
            writer.writerow([seed, *(f"{results[seed][figure]:.7e}" for figure in FIGURES)])

    print(f"run folder {folder}, corner {args.corner}, seeds {seeds[0]} to {seeds[-1]}")
    print(f"netlist {args.netlist.resolve()} at {commit}")
    print(f"samples            {len(done)} of {len(seeds)}")

    # statistics
    over = False
    if len(done) >= 2:
        mean, figure = sigma_over_mean([results[seed]["vbg_v"] for seed in done])
        low, high = interval(figure, len(done))
        over = above(figure, args.bound)
        print(f"mean VBG           {mean:.5f} V")
        print(f"sigma over mean    {figure:.3f}%")
        print(f"{100 * CONFIDENCE:.0f}% interval       {low:.3f}% to {high:.3f}%")
        print(f"bound              {args.bound:g}%, {'above' if over else 'not above'}")
    print(f"wall time          {time.monotonic() - start:.0f} s")

    # A figure without the failed seeds no longer stands for the whole seed range, so the run fails.
    if failures:
        print(f"{len(failures)} of {len(seeds)} runs failed, and the figure leaves them out:", file=sys.stderr)
        for seed, error in failures.items():
            print(f"seed {seed}: {error}", file=sys.stderr)
    return 1 if over or failures else 0


if __name__ == "__main__":
    runner.script("bandgap_sigma", main)
