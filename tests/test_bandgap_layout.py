import re
from collections import Counter

import pytest

from sukprim import bandgap, pdk, route
from spice import ROOT

SCHEMATIC = ROOT / "cells" / "bandgap.spice"


def instances():
    body = SCHEMATIC.read_text().split(".subckt bandgap ", 1)[1].split("\n.ends", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line.startswith("X")]


def size(words, key):
    value = next(word for word in words if word.startswith(f"{key}="))[len(key) + 1:]
    return float(value.rstrip("u"))


def parts(name):
    """Schematic instances that make up the drawn device name: itself, or its chains name_..."""
    return [words for words in instances() if words[0] == name or words[0].startswith(f"{name}_")]


@pytest.fixture(scope="module")
def built():
    layout = pdk.new_layout()
    top = layout.create_cell("bandgap")
    trunks = bandgap.bandgap(top)
    return layout, top, trunks


@pytest.mark.parametrize("device", bandgap.CORE_ROW + bandgap.SINK_ROW, ids=lambda device: device.name)
def test_row_device_matches_schematic(device):
    found = parts(device.name)
    assert found, f"{device.name} is not in the schematic"
    nets = {net for words in found for net in words[1:4]}
    assert {device.drain, device.gate, device.source} <= nets
    if device.stack == 1:
        assert len(found) == 1
        assert size(found[0], "w") == pytest.approx(device.w_um)
        assert size(found[0], "l") == pytest.approx(device.l_um)
        assert size(found[0], "ng") == device.fingers
    else:
        assert len(found) == device.fingers
        for words in found:
            assert size(words, "w") == pytest.approx(device.w_um / device.fingers)
            assert size(words, "l") == pytest.approx(device.l_um)


def test_arrays_match_schematic():
    names = Counter(re.sub(r"_.*", "", words[0]) for words in instances())
    resistors = {name: units for name, units, _ in bandgap.RESISTORS}
    for name, units in resistors.items():
        assert names[f"X{name}"] == units
    assert names["XQ1"] == 25 and names["XQ2"] == 200 and names["XQS"] == 9

    # the mirror's six units and A1's four, each drawn as chains of 10 um fingers
    mirror = [words for words in instances() if re.fullmatch(r"XM[123]_\d+_.*", words[0])]
    assert len(mirror) == 6 * 4 and all(size(words, "w") == 10 and size(words, "l") == 10 for words in mirror)
    inputs = [words for words in instances() if re.fullmatch(r"XMA[12]_.*", words[0])]
    assert len(inputs) == 2 * 2 * 6 and all(size(words, "w") == 6 and size(words, "l") == 10 for words in inputs)


def test_ports_are_the_only_labels(built):
    layout, top, _ = built
    found = []
    for cell in layout.each_cell():
        for metal in route.METALS:
            for shape in cell.shapes(pdk.layer(layout, f"{metal}.text")).each():
                found.append((cell.name, metal, shape.text.string))
    assert sorted(found) == sorted(("bandgap", "Metal5", net) for net in bandgap.PORTS)


def test_side_ports_reach_the_right_edge(built):
    _, top, trunks = built
    for net in bandgap.SIDE_PORTS:
        assert trunks[net].right == top.bbox().right


def test_a_and_b_tracks_are_neighbours():
    assert abs(bandgap.TRACKS.index("A") - bandgap.TRACKS.index("B")) == 1
    for net in ("CS", "S", "SB", "VDD"):
        assert abs(bandgap.TRACKS.index(net) - bandgap.TRACKS.index("A")) > 2
