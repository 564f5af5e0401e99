"""Wide-metal spacing rules M1.e, M1.f, M2.e to M5.f and TM2.bR, with the values from the kit's rule table."""

from dataclasses import dataclass

import klayout.db as db

from .. import pdk
from . import CheckError, Result, region, run, um, where

LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
SEARCH = 2      # we look this many times the limit away, so that a pass still gives the nearest value


@dataclass
class Rule:
    name: str
    layer: str
    space: int
    width: int
    run: int


def nm(value_um):
    return round(value_um * 1000)


def rules():
    table = pdk.rules()
    found = []
    for key, kind in (("M1_e", "e"), ("M1_f", "f")):
        found.append(Rule(f"M1.{kind}", "Metal1", nm(table[key]), nm(table[f"{key}_w"]), nm(table[f"{key}_cr"])))
    for number in range(2, 6):
        for key, kind in (("Mn_e", "e"), ("Mn_f", "f")):
            found.append(Rule(f"M{number}.{kind}", f"Metal{number}", nm(table[key]), nm(table[f"{key}_w"]),
                              nm(table[f"{key}_cr"])))
    found.append(Rule("TM2.bR", "TopMetal2", nm(table["TM2_bR"]), nm(table["TM2_bR_w"]), nm(table["TM2_bR_cr"])))
    return found


def wide_part(metal, width):
    """Parts of metal strictly wider than width. A part of exactly width shrinks to nothing and stays out.
    We clip the opening to metal because sizing can overshoot at acute corners."""
    half, odd = divmod(width, 2)
    if odd:
        raise CheckError(f"width threshold {um(width)} is an odd number of nm, which an opening can't split")
    return metal.sized(-half).sized(half) & metal


def nearest(metal, wide, rule):
    """Smallest space (dbu) beside wide metal over a run above rule.run, and where, or None."""
    # Shielding stays off. With it on, KLayout takes the metal edge that lies on a wide edge as a shield and
    # drops every pair between two wide lines.
    pairs = metal.separation_check(wide, SEARCH * rule.space, False, db.Metrics.Euclidian, None, rule.run + 1,
                                   None, False)
    if pairs.is_empty():
        return None
    pair = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    return pair.distance(), pair.bbox().center()


def check(layout, cell):
    table = rules()
    metals = {name: region(layout, cell, name, required=False) for name in LAYERS}
    if all(shapes.is_empty() for shapes in metals.values()):
        raise CheckError(f"cell {cell.name} has no shapes on {', '.join(LAYERS)}")

    # Inductors are left out of the wide TopMetal2, as in the kit's deck.
    inductor = region(layout, cell, "IND", required=False)

    ok = True
    lines = []
    for name in LAYERS:
        metal = metals[name]
        judged = [rule for rule in table if rule.layer == name]
        if not judged:
            if not metal.is_empty():
                lines.append(f"{name}: no wide-metal spacing rule")
            continue
        names = ", ".join(rule.name for rule in judged)
        if metal.is_empty():
            lines.append(f"{name}: not in the cell, {names} not judged")
            continue

        for rule in judged:
            source = metal - inductor if name == "TopMetal2" else metal
            wide = wide_part(source, rule.width)
            condition = f"beside {name} wider than {um(rule.width)}, run above {um(rule.run)}"
            found = None if wide.is_empty() else nearest(metal, wide, rule)
            if found is None:
                lines.append(f"{rule.name}: no space under {um(SEARCH * rule.space)} {condition}, "
                             f"limit {um(rule.space)}")
                continue
            distance, point = found
            passed = distance >= rule.space
            ok = ok and passed
            verdict = "" if passed else " (under the limit)"
            lines.append(f"{rule.name}: {um(distance)} at {where(point)} {condition}, limit {um(rule.space)}{verdict}")
    return Result(ok, lines)


if __name__ == "__main__":
    run("wide_metal", check)
