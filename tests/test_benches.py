import re

import pytest

import spice

# one row for each ratio_err_pct that the bench prints, in the order printed: cell, output port,
# suffix of its current_ratio figure, drawn ratio
OUTPUTS = [
    ("mirror_cc_n4", "OUT", "n4", 1),
    ("mirror_cc_n2x8", "OUT", "n2x8", 4),
    ("mirror_cc_n2x6", "OUT", "n2x6", 3),
    ("mirror_cc_p1x2", "OUT", "p1x2", 2),
    ("mirror_cc_p8", "OUT", "p8", 1),
    ("mirror_cc_p2x2x2", "OUT1", "p2x2x2_out1", 1),
    ("mirror_cc_p2x2x2", "OUT2", "p2x2x2_out2", 1),
]
MIRRORS = list(dict.fromkeys(cell for cell, *_ in OUTPUTS))


def size(text, key):
    value = re.search(rf"\b{key}=([0-9.]+)u\b", text).group(1)
    return float(value)


def drawn_ratio(cell, output):
    """W/L of the output over W/L of the reference, summed over the schematic's devices by drain. A device
    whose source is no port heads a series chain, which is followed down to S and counts as W over the
    summed L."""
    devices = {}
    for line in (spice.ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            devices.setdefault(fields[1], []).append((fields[3], size(line, "w"), size(line, "l")))
    totals = {"REF": 0.0, output: 0.0}
    for drain in totals:
        for source, width, length in devices[drain]:
            while source != "S":
                (source, _, inner_length), = devices[source]
                length += inner_length
            totals[drain] += width / length
    return totals[output] / totals["REF"]


def test_drawn_ratios():
    assert [drawn_ratio(cell, output) for cell, output, _, _ in OUTPUTS] == [ratio for *_, ratio in OUTPUTS]


def test_mirror_bench_against_drawn_sizes(tmp_path):
    figures = spice.run("benches/mirror.sp", MIRRORS, tmp_path)
    for cell, output, suffix, _ in OUTPUTS:
        assert figures[f"current_ratio_{suffix}"][0] == pytest.approx(drawn_ratio(cell, output), rel=0.01)
    errors = figures["ratio_err_pct"]
    assert len(errors) == len(OUTPUTS)
    for error, (_, _, suffix, ratio) in zip(errors, OUTPUTS):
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
