#!/usr/bin/env python3
"""Start-up of the bandgap with A1's input offset forced by a source in series with the gates of XMA2 and XMA2C."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402
from runner import RunError  # noqa: E402

NETLIST = runner.ROOT / "cells" / "bandgap.spice"
HERE = Path(__file__).resolve().parent
TRANSIENT = HERE / "bandgap_startup_offset.sp"
OPERATING_POINT = HERE / "bandgap_startup_offset_op.sp"

# A1's offset sigma from the A1-only run of bandgap_budget.py at ss_cold_fastpassives, netlist 3101e02
SIGMA_MV = 0.2801
MULTIPLES = (-4, 0, 4)
CORNERS = ("ff_cold", "ss_cold_fastpassives")

WINDOW_PCT = 0.5
FLOOR_V = 0.5
SETTLE_LIMIT_US = 20.0

OFFSET_NODE = "AOFF"
# XMA2 may be drawn as chains of fingers in series, XMA2_1a, XMA2_1b, ...
FORCED = {"XMA2": r"XMA2(_\d+[a-z])?", "XMA2C": r"XMA2C"}


def forced(name):
    """The device of FORCED that an instance belongs to, or None."""
    return next((device for device, pattern in FORCED.items() if re.fullmatch(pattern, name, re.IGNORECASE)), None)


def force_offset(text):
    """The netlist with XMA2 and XMA2C gated from AOFF, and VOS from AOFF to A carrying the parameter vos."""
    lines = text.splitlines()
    if any(OFFSET_NODE.lower() in (word.lower() for word in line.split()) for line in lines):
        raise RunError(f"node {OFFSET_NODE} is already in the netlist")
    inside = False
    rewired = set()
    end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "bandgap":
            inside = True
        elif keyword == ".ends" and inside:
            end = index
            inside = False
        elif inside and keyword == "vos":
            raise RunError("the netlist already holds VOS")
        elif inside and forced(words[0]):
            # drain, gate, source, bulk
            if len(words) < 6 or words[2].upper() != "A":
                raise RunError(f"{words[0]} is not gated from A: {line.strip()}")
            words[2] = OFFSET_NODE
            lines[index] = " ".join(words)
            rewired.add(forced(words[0]))
    missing = sorted(set(FORCED) - rewired)
    if end is None:
        raise RunError("no bandgap subckt in the netlist")
    if missing:
        raise RunError(f"no instance {', '.join(missing)} in the bandgap subckt")
    lines.insert(end, f"VOS {OFFSET_NODE} A {{vos}}")
    return "\n".join(lines) + "\n"


def verdict(settled_v, op_v, settle_us):
    """Reasons for a failure, none for a pass: the transient must settle where the working point is, by 20 us."""
    for name, value in (("settled VBG", settled_v), ("op VBG", op_v), ("settle time", settle_us)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{name} {value!r} is not a number")
    if settle_us < 0:
        raise RunError(f"settle time {settle_us!r} is negative")
    reasons = []
    if not op_v > FLOOR_V:
        reasons.append(f"op VBG {op_v:.4f} V is not above {FLOOR_V} V")
    if abs(settled_v - op_v) > WINDOW_PCT / 100 * abs(op_v):
        reasons.append(f"settled VBG {settled_v:.4f} V is more than {WINDOW_PCT}% from op VBG {op_v:.4f} V")
    if not settle_us < SETTLE_LIMIT_US:
        reasons.append(f"settles at {settle_us:.2f} us")
    return reasons


def run_pair(folder, netlist, corner, multiple, sigma):
    offset = multiple * sigma * 1e-3
    tag = f"{corner}_{'m' if multiple < 0 else 'p'}{abs(multiple)}sigma"
    lines = [*runner.header(corner), f".param vos={offset:.6e}"]
    op_deck = runner.write_deck(folder / f"{tag}_op.sp", OPERATING_POINT.read_text(), lines, [netlist])
    transient = runner.write_deck(folder / f"{tag}_tran.sp", TRANSIENT.read_text(), lines, [netlist])
    return runner.run_one(op_deck, ["vbg_op_v", "offset_v"]), runner.run_one(transient, ["vbg_settled_v", "settle_us"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sigma-mv", type=float, default=SIGMA_MV,
                        help=f"A1's offset sigma in mV (default {SIGMA_MV}, from bandgap_budget.py)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at once")
    args = parser.parse_args()
    if not args.sigma_mv > 0:
        parser.error("the offset sigma must be above 0")

    if not NETLIST.is_file():
        raise RunError(f"{NETLIST} is missing")
    folder = runner.run_folder("bandgap_startup_offset")
    netlist = folder / "bandgap_offset.spice"
    netlist.write_text(force_offset(NETLIST.read_text()))

    def judged(key):
        op, transient = run_pair(folder, netlist, *key, args.sigma_mv)
        return op, transient, verdict(transient["vbg_settled_v"], op["vbg_op_v"], transient["settle_us"])

    results = runner.run_parallel(judged, [(corner, multiple) for corner in CORNERS for multiple in MULTIPLES],
                                  args.jobs)
    rows = []
    failures = []
    for (corner, multiple), result in results.items():
        if isinstance(result, RunError):
            failures.append(f"{corner} at {multiple:+d} sigma: {result}")
            rows.append([corner, f"{multiple:+d}", f"{multiple * args.sigma_mv:+.3f} mV", "", "", "", "", "", "no run"])
            continue
        op, transient, reasons = result
        failures += [f"{corner} at {multiple:+d} sigma: {reason}" for reason in reasons]
        rows.append([
            corner, f"{multiple:+d}", f"{multiple * args.sigma_mv:+.3f} mV", f"{1e3 * op['offset_v']:+.3f} mV",
            f"{op['vbg_op_v']:.5f} V", f"{transient['vbg_settled_v']:.5f} V",
            f"{100 * (transient['vbg_settled_v'] / op['vbg_op_v'] - 1):+.3f}%",
            f"{transient['settle_us']:.2f} us", "fail" if reasons else "pass",
        ])

    print(f"run folder {folder.relative_to(runner.ROOT)}, A1 offset sigma {args.sigma_mv} mV, typical models without "
          f"mismatch, cells/bandgap.spice at {runner.checkout_commit(NETLIST)}")
    print()
    print(runner.table(["Corner", "Sigma", "VOS", "B - A at op", "op VBG", "Settled VBG", "Difference", "Settle", "Verdict"],
                rows))
    if failures:
        print()
        print("\n".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    runner.script("bandgap_startup_offset", main)
