"""LU.b: every part of an N+ area outside NWell lies within LU_b of a contacted substrate tie."""

from .. import pdk
from . import CheckError, Result, farthest, region, run, um, where


def nm(value_um):
    return round(value_um * 1000)


def check(layout, cell):
    limit = nm(pdk.rules()["LU_b"])

    # layers
    activ = region(layout, cell, "Activ")
    nwell = region(layout, cell, "NWell", required=False)
    pwell_block = region(layout, cell, "PWell.block", required=False)
    psd = region(layout, cell, "pSD", required=False)
    nsd_block = region(layout, cell, "nSD.block", required=False)
    contacts = region(layout, cell, "Cont", required=False)

    # N+ area and ties in pwell
    outside = nwell + pwell_block
    nplus = (activ - psd - nsd_block - outside).merged()
    ptap = ((activ & psd) - outside).merged()
    ties = ptap.overlapping(contacts)
    if nplus.is_empty():
        return Result(True, ["no N+ area outside NWell and PWell.block"])

    lines = []
    bare = ptap.count() - ties.count()
    if bare:
        lines.append(f"p+ areas outside NWell without Cont, not counted as ties: {bare}")
    if ties.is_empty():
        lines.append(f"no substrate tie for the N+ area around {where(nplus.bbox().center())}, limit {um(limit)}")
        return Result(False, lines)

    # A search past twice the limit is slow and tells nothing new, so farthest() stops there and we report
    # what lies beyond as a violation.
    try:
        worst, point = farthest(nplus, ties, 2 * limit)
    except CheckError as error:
        lines.append(f"N+ too far from a substrate tie: {error}, limit {um(limit)}")
        return Result(False, lines)
    lines.append(f"worst N+ to substrate tie {um(worst)} at {where(point)}, limit {um(limit)}")
    return Result(worst <= limit, lines)


if __name__ == "__main__":
    run("latchup", check)
