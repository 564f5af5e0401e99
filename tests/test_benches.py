import re

import pytest

import spice

MIRRORS = ["mirror_cc_n4", "mirror_cc_n2x8", "mirror_cc_n2x6", "mirror_cc_p1x2", "mirror_cc_p8"]
SUFFIXES = [cell.removeprefix("mirror_cc_") for cell in MIRRORS]
RATIOS = [1, 4, 3, 2, 1]


def size(text, key):
    value = re.search(rf"\b{key}=([0-9.]+)u\b", text).group(1)
    return float(value)


def drawn_ratio(cell):
    """Output W/L over reference W/L, summed over the schematic's devices."""
    totals = {"REF": 0.0, "OUT": 0.0}
    for line in (spice.ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[1] in totals:
            totals[fields[1]] += size(line, "w") / size(line, "l")
    return totals["OUT"] / totals["REF"]


def test_drawn_ratios():
    assert [drawn_ratio(cell) for cell in MIRRORS] == RATIOS


def test_mirror_bench_against_drawn_sizes(tmp_path):
    figures = spice.run("benches/mirror.sp", MIRRORS, tmp_path)
    for cell, suffix in zip(MIRRORS, SUFFIXES):
        assert figures[f"current_ratio_{suffix}"][0] == pytest.approx(drawn_ratio(cell), rel=0.01)
    errors = figures["ratio_err_pct"]
    assert len(errors) == len(MIRRORS)
    for error, suffix, ratio in zip(errors, SUFFIXES, RATIOS):
        assert error == pytest.approx(abs(100 * (figures[f"current_ratio_{suffix}"][0] / ratio - 1)), abs=1e-4)
    assert figures["ratio_pct"] == [pytest.approx(100 * (figures["current_ratio_p8"][0] - 1), abs=1e-4)]


def test_parse_refuses_garbled_and_empty():
    assert spice.parse("ratio_pct = -1.5e-03\n") == {"ratio_pct": [-1.5e-03]}
    with pytest.raises(spice.SimulationError):
        spice.parse("ratio_pct = nan-ish\n")
    with pytest.raises(spice.SimulationError):
        spice.parse("ratio_pct = nan\n")
    with pytest.raises(spice.SimulationError):
        spice.parse("no figures here\n")


def test_run_fails_on_a_broken_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nX1 a b nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, [], tmp_path / "run")
