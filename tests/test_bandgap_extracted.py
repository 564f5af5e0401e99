import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import klayout.db as db
import pytest

import layout_nets
from sukprim import bandgap, pdk
from spice import ROOT

SCHEMATIC = (ROOT / "cells" / "bandgap.spice").resolve()
MAGIC_TECH = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
METALS = STACK[::2]
EXTRACT_TIMEOUT = 900
RULE_KEYWORDS = ("defaultareacap", "defaultperimeter", "defaultsidewall")

# The ratios of extracted to estimated capacitance came out at 1.05 on B and 0.85 on QB. The window leaves
# at least a fifth of margin on either side and still fails either net when its extracted value is halved or doubled.
RATIO_MIN = 0.65
RATIO_MAX = 1.5

CONFIGURATION = """\
kind = "analog"
kit = "ihp-sg13g2"
name = "bandgap"

[library]
cells = ["bandgap"]
layout = "bandgap.gds"
schematic = "{schematic}"

[[cell]]
name = "bandgap"
parasitics = "rc"
"""

Rule = namedtuple("Rule", "area perimeter sidewall offset")
Estimate = namedtuple("Estimate", "substrate sidewall")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumk])?", re.IGNORECASE)
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(word):
    match = NUMBER.fullmatch(word)
    if match is None:
        raise ValueError(f"{word!r} is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def magic_rules(text):
    """Nominal capacitance rules of Metal1 to Metal5 (aF/um2, aF/um, aF/um, um) and the side halo in um,
    from Magic's extract section."""
    found = {}
    halo = None
    nominal = True
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "units" and words[1:] != ["microns"]:
            raise ValueError(f"line {number}: units {' '.join(words[1:])}, the rules are read as microns")
        if keyword == "sidehalo":
            halo = float(words[1])

        # the nominal corner; (hrhc), (lrlc) and the others hold the process extremes
        if keyword == "variants":
            nominal = "*" in words[1:] or "()" in "".join(words[1:]).split(",")
            continue
        if not nominal or keyword not in RULE_KEYWORDS:
            continue
        match = re.fullmatch(r"allm([1-5])", words[1])
        if match is None:
            continue
        metal = f"Metal{match.group(1)}"
        expected = 5 if keyword == "defaultsidewall" else 4
        if len(words) != expected or words[2] != f"metal{match.group(1)}":
            raise ValueError(f"line {number}: cannot read {line.strip()!r}")
        key = (metal, keyword)
        if key in found:
            raise ValueError(f"line {number}: a second nominal {keyword} for {metal}")
        try:
            found[key] = [float(word) for word in words[3:]]
        except ValueError:
            raise ValueError(f"line {number}: cannot read {line.strip()!r}") from None

    missing = [f"{keyword} of {metal}" for metal in METALS for keyword in RULE_KEYWORDS
               if (metal, keyword) not in found]
    if missing or halo is None:
        raise ValueError(f"the tech file has no {', '.join(missing or ['sidehalo'])}")
    rules = {metal: Rule(found[(metal, "defaultareacap")][0], found[(metal, "defaultperimeter")][0],
                         *found[(metal, "defaultsidewall")]) for metal in METALS}
    return rules, halo


def wiring_estimate(mine, others, rules, halo_um, dbu):
    """Capacitance in fF of a net's metal, given as merged regions by metal, to the substrate (plate and fringe),
    and of its sidewalls to the nearest other shapes on the same metal within the halo."""
    substrate = 0.0
    sidewall = 0.0
    for metal, region in mine.items():
        rule = rules[metal]
        substrate += region.area() * dbu**2 * rule.area + region.perimeter() * dbu * rule.perimeter
        pairs = region.separation_check(others[metal], round(halo_um / dbu), whole_edges=False,
                                        metrics=db.Metrics.Projection, shielded=True)
        for pair in pairs.each():
            sidewall += pair.first.length() * dbu * rule.sidewall / (pair.distance() * dbu + rule.offset)
    return Estimate(substrate / 1000, sidewall / 1000)


def extracted_fF(text, net):
    """Sum of every capacitor with one end on net or on one of its pieces net__*, in fF."""
    name = net.lower()
    total = 0.0
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(("C", "c")):
            continue
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"line {number}: {line!r} is not 'C name node node value'")
        value = spice_value(words[3])
        if any(end.lower() == name or end.lower().startswith(f"{name}__") for end in words[1:3]):
            total += value
            found = True
    if not found:
        raise ValueError(f"no capacitor has an end on {net}")
    return total * 1e15


def ratio_failure(extracted, estimate):
    ratio = extracted / (estimate.substrate + estimate.sidewall)
    if extracted <= estimate.substrate:
        return f"extracted {extracted:.1f} fF is not above the substrate part {estimate.substrate:.1f} fF"
    if not RATIO_MIN <= ratio <= RATIO_MAX:
        return f"extracted / estimate = {ratio:.2f}, outside {RATIO_MIN} to {RATIO_MAX}"
    return None


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bandgap_extracted")
    layout = pdk.new_layout()
    top = layout.create_cell("bandgap")
    trunks = bandgap.bandgap(top)
    options = db.SaveLayoutOptions()
    options.write_timestamp = False
    layout.write(str(folder / "bandgap.gds"), options)

    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not SCHEMATIC.is_file():
        pytest.fail(f"no schematic at {SCHEMATIC}")
    (folder / "bandgap.toml").write_text(CONFIGURATION.format(schematic=SCHEMATIC))

    # signoff writes build/extracted under the folder it runs in
    result = subprocess.run(["signoff", "extract", "bandgap.toml", "bandgap"], cwd=folder,
                            capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"signoff extract failed with {SCHEMATIC}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    netlist = folder / "build" / "extracted" / "bandgap.spice"
    if not netlist.is_file():
        pytest.fail(f"signoff extract wrote no {netlist}")
    return folder, trunks, netlist.read_text()


@pytest.fixture(scope="module")
def rules():
    return magic_rules((pdk.kit_root() / MAGIC_TECH).read_text())


# The substrate part alone is a lower estimate. Over lower metal Magic uses an overlap rule that is larger than
# the one to the substrate, and every neighbour couples to the sidewalls. The sidewall part is added because it
# is the larger share on these nets (B's Metal5 trunk and Metal4 runs lie beside A's for their whole length).
# Field poly of the gates on B and the overlaps are still left out.
@pytest.mark.parametrize("net", ["B", "QB"])
def test_extracted_wiring_matches_hand_estimate(extraction, rules, net):
    folder, trunks, netlist = extraction
    layout = db.Layout()
    layout.read(str(folder / "bandgap.gds"))
    top = layout.top_cell()
    l2n, layers = layout_nets.extract(layout, top, STACK, ())

    # probe on the net's Metal5 trunk
    centre = trunks[net].center()
    found = l2n.probe_net(layers["Metal5"], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
    assert found is not None, f"no Metal5 at the centre of the {net} trunk"
    mine = {metal: l2n.shapes_of_net(found, layers[metal], True).merged() for metal in METALS}
    others = {metal: db.Region(top.begin_shapes_rec(pdk.layer(layout, metal))).merged() - mine[metal]
              for metal in METALS}

    coefficients, halo = rules
    estimate = wiring_estimate(mine, others, coefficients, halo, layout.dbu)
    extracted = extracted_fF(netlist, net)
    print(f"{net}: substrate {estimate.substrate:.1f} fF, sidewall {estimate.sidewall:.1f} fF, "
          f"extracted {extracted:.1f} fF, ratio {extracted / sum(estimate):.2f}")
    failure = ratio_failure(extracted, estimate)
    assert failure is None, f"{net}: {failure}"


# Parsers and estimator
TECH = """\
extract
 units microns
 sidehalo 8
variants ()
{rules}
variants (hrhc)
 defaultareacap allm1 metal1 99.0
end
"""


def tech_rules(skip=None):
    lines = []
    for level in range(1, 6):
        lines += [f" defaultsidewall allm{level} metal{level} {40 + level}.0 0.0{level}",
                  f" defaultareacap allm{level} metal{level} {10 * level}.0",
                  f" defaultperimeter allm{level} metal{level} {20 + level}.0"]
    return TECH.format(rules="\n".join(line for line in lines if line != skip))


def test_rules_come_from_the_nominal_variant():
    rules, halo = magic_rules(tech_rules())
    assert halo == 8
    assert rules["Metal1"] == Rule(10.0, 21.0, 41.0, 0.01)
    assert rules["Metal5"] == Rule(50.0, 25.0, 45.0, 0.05)


def test_kit_rules_are_read():
    rules, halo = magic_rules((pdk.kit_root() / MAGIC_TECH).read_text())
    assert set(rules) == set(METALS) and halo > 0
    assert all(rule.area > 0 and rule.perimeter > 0 and rule.sidewall > 0 for rule in rules.values())


@pytest.mark.parametrize("text", [
    tech_rules(skip=" defaultperimeter allm3 metal3 23.0"),
    tech_rules().replace("defaultareacap allm2 metal2 20.0", "defaultareacap allm2 metal2 2O.0"),
    tech_rules().replace(" sidehalo 8\n", ""),
    tech_rules().replace("units microns", "units lambda"),
    tech_rules() + "variants ()\n defaultareacap allm4 metal4 1.0\n",
], ids=["missing", "garbled", "no halo", "lambda", "twice"])
def test_bad_tech_text_fails(text):
    with pytest.raises(ValueError):
        magic_rules(text)


def test_single_rectangle_is_plate_and_fringe():
    rules = {"Metal2": Rule(18.0, 35.0, 41.0, -0.03)}
    rectangle = db.Region(db.Box(0, 0, 20000, 500))
    estimate = wiring_estimate({"Metal2": rectangle}, {"Metal2": db.Region()}, rules, 8, 0.001)
    assert estimate.substrate == pytest.approx((20 * 0.5 * 18 + 41 * 35) / 1000)
    assert estimate.sidewall == 0


def test_neighbour_adds_sidewall_over_the_facing_length():
    rules = {"Metal2": Rule(18.0, 35.0, 41.0, -0.03)}
    mine = db.Region(db.Box(0, 0, 20000, 500))
    neighbour = db.Region(db.Box(5000, 900, 30000, 1400))
    estimate = wiring_estimate({"Metal2": mine}, {"Metal2": neighbour}, rules, 8, 0.001)
    assert estimate.sidewall == pytest.approx(15 * 41 / (0.4 - 0.03) / 1000)


NETLIST = """\
* bandgap, extracted by Magic
.subckt bandgap VDD VSS
Cw0 b VSS 1.5e-15
Cw1 a b__a_n52458_23656n0 2e-15
Cw2 bb VSS 7e-15
Cw3 qb__x1 b__x2 0.5f
Rw0 b b__a_n52458_23656n0 12.0
.ends bandgap
"""


def test_capacitors_on_every_piece_are_summed():
    assert extracted_fF(NETLIST, "B") == pytest.approx(1.5 + 2 + 0.5)
    assert extracted_fF(NETLIST, "QB") == pytest.approx(0.5)


@pytest.mark.parametrize("line", ["Cw9 b VSS 1.5e-15x", "Cw9 b VSS", "Cw9 b VSS 1e-15 m=2"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(ValueError):
        extracted_fF(NETLIST.replace(".ends", f"{line}\n.ends"), "B")


def test_no_capacitor_on_net_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        extracted_fF(NETLIST, "A1")
    with pytest.raises(ValueError, match="no capacitor"):
        extracted_fF("* empty\n.subckt bandgap VDD\n.ends\n", "B")


@pytest.mark.parametrize("extracted, passes", [
    (RATIO_MIN * 100 * 0.99, False),
    (RATIO_MIN * 100 * 1.01, True),
    (RATIO_MAX * 100 * 0.99, True),
    (RATIO_MAX * 100 * 1.01, False),
])
def test_ratio_window_edges(extracted, passes):
    assert (ratio_failure(extracted, Estimate(40.0, 60.0)) is None) == passes


def test_extracted_below_substrate_part_fails():
    assert "substrate" in ratio_failure(79.0, Estimate(80.0, 20.0))
