import importlib.util
import re
from collections import Counter
from fractions import Fraction

import pytest

from spice import ROOT
from sukprim import mos

spec = importlib.util.spec_from_file_location("bandgap", ROOT / "cells" / "bandgap.py")
bandgap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bandgap)

COMMITTED = ROOT / "cells" / "bandgap.spice"


def instances(text):
    """Instance lines of the bandgap subckt by name, as lists of words."""
    body = text.split(".subckt bandgap ", 1)[1].split("\n.ends", 1)[0]
    lines = [line.split() for line in body.splitlines()[1:] if line.startswith("X")]
    names = Counter(words[0] for words in lines)
    repeated = [name for name, count in names.items() if count > 1]
    if repeated:
        raise ValueError(f"instances named more than once: {repeated}")
    return {words[0]: words for words in lines}


def group(devices, pattern):
    return {name: words for name, words in devices.items() if re.fullmatch(pattern, name)}


def units_between(lines, first, last):
    """Resistance from first to last of a series-parallel network of unit resistors, in units."""
    edges = [(words[1], words[2], Fraction(1)) for words in (line.split() for line in lines)]
    while True:
        if any(a == b for a, b, _ in edges):
            raise ValueError(f"a unit is shorted between {first} and {last}")

        # parallel units
        conductance = {}
        for a, b, units in edges:
            key = frozenset((a, b))
            conductance[key] = conductance.get(key, 0) + 1 / units
        edges = [(*sorted(key), 1 / total) for key, total in conductance.items()]
        if len(edges) == 1 and {edges[0][0], edges[0][1]} == {first, last}:
            return edges[0][2]

        # one inner node in series
        degree = Counter(node for a, b, _ in edges for node in (a, b))
        inner = next((node for node, count in degree.items() if count == 2 and node not in (first, last)), None)
        if inner is None:
            raise ValueError(f"not a series-parallel chain from {first} to {last}")
        touching = [edge for edge in edges if inner in edge[:2]]
        ends = [a if b == inner else b for a, b, _ in touching]
        edges = [edge for edge in edges if inner not in edge[:2]]
        edges.append((ends[0], ends[1], touching[0][2] + touching[1][2]))


def microns(value):
    if not value.endswith("u"):
        raise ValueError(f"expected a size in um, not {value!r}")
    return Fraction(value[:-1])


def sizes(words):
    """Model, total width and length in um, and fingers of a MOS instance line."""
    parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    missing = {"w", "l", "ng"} - set(parameters)
    if missing:
        raise ValueError(f"{words[0]}: no {', '.join(sorted(missing))}")
    return words[5], microns(parameters["w"]), microns(parameters["l"]), int(parameters["ng"])


def chain_size(devices, name, drain, source):
    """Width and length of the device that the chains of name stand for. Fingers in series from drain to source
    add their lengths, and chains in parallel of equal length add their widths."""
    fingers = group(devices, rf"{name}_\d+[a-z]")
    if not fingers:
        raise ValueError(f"no chain of {name}")
    chains = {}
    for finger in sorted(fingers):
        chains.setdefault(finger[:-1], []).append(fingers[finger])

    widths = []
    lengths = set()
    inner = set()
    for chain in chains.values():
        if [words[0][-1] for words in chain] != [chr(ord("a") + k) for k in range(len(chain))]:
            raise ValueError(f"{name}: fingers of a chain are not lettered from a")
        nodes = [chain[0][1]] + [words[3] for words in chain]
        if nodes[0] != drain or nodes[-1] != source:
            raise ValueError(f"{name}: a chain runs from {nodes[0]} to {nodes[-1]}")
        if any(words[1] != node for words, node in zip(chain[1:], nodes[1:])):
            raise ValueError(f"{name}: a chain is broken")
        inner.update(nodes[1:-1])
        finger_sizes = [sizes(words) for words in chain]
        if len({(w, ng) for _, w, _, ng in finger_sizes}) != 1:
            raise ValueError(f"{name}: fingers of a chain differ in width")
        widths.append(finger_sizes[0][1])
        lengths.add(sum(l for _, _, l, _ in finger_sizes))
    if len(lengths) != 1:
        raise ValueError(f"{name}: chains of different lengths in parallel")

    # inner nodes belong to their chain alone
    for other, words in devices.items():
        if other not in fingers and inner & set(words[1:5]):
            raise ValueError(f"{name}: {other} touches an inner node of its chains")
    return sum(widths), lengths.pop()


@pytest.fixture(scope="module")
def devices():
    return instances(bandgap.netlist())


def test_committed_netlist_is_generated():
    assert COMMITTED.read_text() == bandgap.netlist()


@pytest.mark.parametrize("pattern, units, nodes", [
    (r"XQ1_\d+", "Q1_UNITS", ["A", "A", "VSS", "VSS"]),
    (r"XQ2_\d+", "Q2_UNITS", ["QB", "QB", "VSS", "VSS"]),
    (r"XQS_\d+", "SENSE_UNITS", ["CS", "A", "VSS", "VSS"]),
])
def test_npn_units_are_instances_of_their_own(devices, pattern, units, nodes):
    found = group(devices, pattern)
    assert len(found) == getattr(bandgap, units)
    for words in found.values():
        assert words[1:5] == nodes
        assert words[5] == "npn13G2"
        assert "Nx=1" in words[6:]


def test_npn_ratio(devices):
    assert bandgap.Q2_UNITS == 8 * bandgap.Q1_UNITS
    npn = [name for name, words in devices.items() if "npn13G2" in words]
    assert len(npn) == bandgap.Q1_UNITS + bandgap.Q2_UNITS + bandgap.SENSE_UNITS


def test_no_multiplier(devices):
    for words in devices.values():
        assert not [word for word in words if word.lower().startswith("m=")]


@pytest.mark.parametrize("name, first, last, units", [
    ("R1", "B", "QB", "R1_UNITS"),
    ("R2A", "A", "VSS", "R2_UNITS"),
    ("R2B", "B", "VSS", "R2_UNITS"),
    ("R3", "VBG", "VSS", "R3_UNITS"),
])
def test_resistor_chain_adds_to_its_units(devices, name, first, last, units):
    chain = group(devices, rf"X{name}_\d+[a-d]?")
    for words in chain.values():
        assert words[3:5] == ["VSS", "rppd"]
        assert " ".join(words[5:]) == bandgap.RESISTOR_UNIT
    lines = [" ".join(words) for words in chain.values()]
    assert units_between(lines, first, last) == Fraction(getattr(bandgap, units))

    # inner nodes belong to the chain alone
    inner = {node for words in chain.values() for node in words[1:3]} - {first, last}
    for other, words in devices.items():
        if other not in chain:
            assert not inner & set(words[1:5]), other


@pytest.mark.parametrize("units", [1, 1.25, 1.5, 1.75, 2, 3.75])
def test_resistor_just_inside(units):
    lines = bandgap.resistor("RT", "P", "N", units)
    assert units_between(lines, "P", "N") == Fraction(units)


@pytest.mark.parametrize("units", [0, 0.75, -1, 3.3, 2.2, 1.125])
def test_resistor_refuses_bad_units(units):
    with pytest.raises(ValueError):
        bandgap.resistor("RT", "P", "N", units)


@pytest.mark.parametrize("lines", [
    ["XRT_1 P rt_1 VSS rppd", "XRT_2 rt_2 N VSS rppd"],
    ["XRT_1 P rt_1 VSS rppd", "XRT_2 rt_1 rt_1 VSS rppd", "XRT_3 rt_1 N VSS rppd"],
    ["XRT_1 P rt_1 VSS rppd", "XRT_2 rt_1 rt_2 VSS rppd", "XRT_3 rt_1 N VSS rppd"],
    [],
])
def test_broken_chain_is_not_read(lines):
    with pytest.raises(ValueError):
        units_between(lines, "P", "N")


def test_repeated_instance_name_is_refused():
    text = ".subckt bandgap VDD VSS VBG PBIAS\nXR1_1 B r1_1 VSS rppd\nXR1_1 r1_1 QB VSS rppd\n.ends\n"
    with pytest.raises(ValueError):
        instances(text)


@pytest.mark.parametrize("name, nodes, model, w, l", [
    ("XM1_1", ["DM1", "PBIAS", "VDD", "VDD"], "sg13_lv_pmos", 20, 20),
    ("XM1_2", ["DM1", "PBIAS", "VDD", "VDD"], "sg13_lv_pmos", 20, 20),
    ("XM2_1", ["DM2", "PBIAS", "VDD", "VDD"], "sg13_lv_pmos", 20, 20),
    ("XM2_2", ["DM2", "PBIAS", "VDD", "VDD"], "sg13_lv_pmos", 20, 20),
    ("XM3_1", ["DM3", "PBIAS", "VDD", "VDD"], "sg13_lv_pmos", 20, 20),
    ("XM3_2", ["DM3", "PBIAS", "VDD", "VDD"], "sg13_lv_pmos", 20, 20),
    ("XMKB", ["VC", "VC", "VDD", "VDD"], "sg13_lv_pmos", 1, 40),
    ("XMA1", ["D1", "B", "TAIL", "VSS"], "sg13_lv_nmos", 12, 60),
    ("XMA2", ["D2", "A", "TAIL", "VSS"], "sg13_lv_nmos", 12, 60),
    ("XML1", ["N1", "N1", "VDD", "VDD"], "sg13_lv_pmos", 8, 20),
    ("XML2", ["PBIAS", "N1", "VDD", "VDD"], "sg13_lv_pmos", 8, 20),
    ("XMS3", ["S", "VDD", "VSS", "VSS"], "sg13_lv_nmos", Fraction("0.15"), 50),
])
def test_chains_add_to_the_device(devices, name, nodes, model, w, l):
    drain, gate, source, body = nodes
    assert chain_size(devices, name, drain, source) == (w, l)
    for words in group(devices, rf"{name}_\d+[a-z]").values():
        assert [words[2], words[4], words[5]] == [gate, body, model]
    assert name not in devices


def test_every_mos_fits_the_pcell(devices):
    found = 0
    for words in devices.values():
        if words[5].startswith("sg13_lv_"):
            model, w, l, fingers = sizes(words)
            mos.check(model.removeprefix("sg13_lv_"), int(w * 1000), int(l * 1000), fingers)
            found += 1
    assert found > 0


@pytest.mark.parametrize("change", [("l=10u", "l=10.01u"), ("w=8u l=10u", "w=10.01u l=10u")])
def test_a_finger_past_the_pcell_is_refused(change):
    words = "XML1_1a N1 N1 ml1_1_1 VDD sg13_lv_pmos w=8u l=10u ng=1".replace(*change).split()
    model, w, l, fingers = sizes(words)
    with pytest.raises(ValueError):
        mos.check(model.removeprefix("sg13_lv_"), int(w * 1000), int(l * 1000), fingers)


CHAIN = """.subckt bandgap VDD VSS VBG PBIAS
XMT_1a D G mt_1_1 VSS sg13_lv_nmos w=2u l=10u ng=1
XMT_1b mt_1_1 G mt_1_2 VSS sg13_lv_nmos w=2u l=10u ng=1
XMT_1c mt_1_2 G S VSS sg13_lv_nmos w=2u l=10u ng=1
XMT_2a D G mt_2_1 VSS sg13_lv_nmos w=2u l=10u ng=1
XMT_2b mt_2_1 G mt_2_2 VSS sg13_lv_nmos w=2u l=10u ng=1
XMT_2c mt_2_2 G S VSS sg13_lv_nmos w=2u l=10u ng=1
XMO O G S VSS sg13_lv_nmos w=1u l=1u ng=1
.ends
"""


def test_chain_size_of_two_chains_of_three():
    assert chain_size(instances(CHAIN), "XMT", "D", "S") == (4, 30)


@pytest.mark.parametrize("old, new", [
    ("XMT_1b mt_1_1 G mt_1_2", "XMT_1b mt_1_9 G mt_1_2"),
    ("XMT_1c mt_1_2 G S", "XMT_1c mt_1_2 G D"),
    ("XMT_2a D G", "XMT_2a S G"),
    ("XMT_2c mt_2_2 G S VSS sg13_lv_nmos w=2u", "XMT_2c mt_2_2 G S VSS sg13_lv_nmos w=3u"),
    ("XMT_2c mt_2_2 G S VSS sg13_lv_nmos w=2u l=10u", "XMT_2c mt_2_2 G S VSS sg13_lv_nmos w=2u l=10.01u"),
    ("XMT_2b", "XMT_2x"),
    ("XMO O G S", "XMO O G mt_1_1"),
    ("XMT_1a D G mt_1_1 VSS sg13_lv_nmos w=2u l=10u", "XMT_1a D G mt_1_1 VSS sg13_lv_nmos w=2 l=10u"),
    ("XMT_1a D G mt_1_1 VSS sg13_lv_nmos w=2u l=10u ng=1", "XMT_1a D G mt_1_1 VSS sg13_lv_nmos w=2u l=10u"),
    ("XMT_", "XMU_"),
])
def test_broken_chains_are_not_read(old, new):
    assert old in CHAIN
    with pytest.raises(ValueError):
        chain_size(instances(CHAIN.replace(old, new)), "XMT", "D", "S")
