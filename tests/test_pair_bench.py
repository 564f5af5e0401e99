import re

import pytest

import spice

CELLS = ["pair_cc_n4", "pair_cc_p8", "pair_cc_n2x60"]
BENCH = spice.ROOT / "benches" / "pair.sp"
CASES = spice.ROOT / "tests" / "cases" / "pair_shifted.spice"
SCALE = {"m": 1e-3, "u": 1e-6}

# offset_mv is printed for pair_cc_n4 at 0.43 V, pair_cc_p8, pair_cc_n2x60 at 0.43 V, then pair_cc_n4 and
# pair_cc_n2x60 at 0.70 V
N4_LOW, P8, N2X60_LOW, N4_HIGH, N2X60_HIGH = range(5)
PRINTED = 5


def millivolts(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]] * 1e3
    return float(text) * 1e3


def sweep():
    """Start, stop and step of the bench's differential sweep, in mV."""
    match = re.search(r"^dc Vdiff (\S+) (\S+) (\S+)$", BENCH.read_text(), re.MULTILINE)
    return [millivolts(field) for field in match.groups()]


def shifted_deck(folder, suffix, shift_a="0", shift_b="0"):
    """The bench with one pair behind the series sources of tests/cases, as a deck in folder."""
    title, *body = BENCH.read_text().splitlines()
    lines = [title, f".include {CASES}"]
    for line in body:
        if line.startswith(f"X{suffix} "):
            line = f"{line}_shifted shift_a={shift_a} shift_b={shift_b}"
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "shifted.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def test_sweep_is_read():
    start, stop, step = sweep()
    assert start < 0 < stop and 0 < step < 1


def test_balanced_schematics_read_zero(tmp_path):
    figures = spice.run("benches/pair.sp", CELLS, tmp_path)
    step = sweep()[2]
    assert len(figures["offset_mv"]) == PRINTED
    assert all(0 <= offset < step for offset in figures["offset_mv"])
    assert len(figures["offset_signed_mv"]) == 1
    assert figures["offset_mv"][N4_HIGH] == pytest.approx(abs(figures["offset_signed_mv"][0]), abs=1e-12)


# A source of shift in series with gate A lowers A's own gate, so the pair balances at VGA - VGB = +shift;
# in series with gate B it balances at -shift.
# offsets lists the printed offset_mv that the shift moves; every other one must stay at zero
@pytest.mark.parametrize("suffix, shifts, signed, offsets", [
    ("n4", {"shift_a": "1m"}, 1.0, {N4_LOW: 1.0, N4_HIGH: 1.0}),
    ("n4", {"shift_b": "1m"}, -1.0, {N4_LOW: 1.0, N4_HIGH: 1.0}),
    ("p8", {"shift_a": "1m"}, 0.0, {P8: 1.0}),
    ("p8", {"shift_b": "1m"}, 0.0, {P8: 1.0}),
    ("n2x60", {"shift_a": "1m"}, 0.0, {N2X60_LOW: 1.0, N2X60_HIGH: 1.0}),
    ("n2x60", {"shift_b": "1m"}, 0.0, {N2X60_LOW: 1.0, N2X60_HIGH: 1.0}),
    ("n4", {"shift_a": "29.5m"}, 29.5, {N4_LOW: 29.5, N4_HIGH: 29.5}),
    ("n4", {"shift_b": "29.5m"}, -29.5, {N4_LOW: 29.5, N4_HIGH: 29.5}),
    ("n2x60", {"shift_b": "29.5m"}, 0.0, {N2X60_LOW: 29.5, N2X60_HIGH: 29.5}),
])
def test_planted_offset_is_read(tmp_path, suffix, shifts, signed, offsets):
    deck = shifted_deck(tmp_path / "deck", suffix, **shifts)
    figures = spice.run(deck, CELLS, tmp_path / "run")
    assert figures["offset_signed_mv"] == [pytest.approx(signed, abs=1e-3)]
    assert figures["offset_mv"] == [pytest.approx(offsets.get(index, 0.0), abs=1e-3) for index in range(PRINTED)]


@pytest.mark.parametrize("suffix, shifts", [
    ("n4", {"shift_a": "30.5m"}),
    ("n4", {"shift_b": "30.5m"}),
    ("p8", {"shift_a": "30.5m"}),
    ("n2x60", {"shift_a": "30.5m"}),
])
def test_offset_past_the_sweep_fails(tmp_path, suffix, shifts):
    deck = shifted_deck(tmp_path / "deck", suffix, **shifts)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, CELLS, tmp_path / "run")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("benches/pair.sp", CELLS[:1], tmp_path)
