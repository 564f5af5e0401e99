import importlib.util
import re
from collections import Counter
from fractions import Fraction

import pytest

from spice import ROOT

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
