import pytest
import klayout.db as db

import layout_nets
from sukprim import pair, pdk

CONDUCTORS = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]


def draw(**sizes):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    arguments = dict(device="nmos", w_um=1.0, l_um=0.5, fingers=1, halves=2)
    arguments.update(sizes)
    pair.pair_cc(cell, **arguments)
    return layout, cell


def texts(layout, cell, layer_name):
    return sorted(shape.text.string for shape in cell.shapes(pdk.layer(layout, layer_name)).each())


class Nets:
    """Connectivity of the flattened cell from GatPoly up to Metal3, with nets named by the port labels.
    Activ is left out, so source and drain of a device stay apart."""

    def __init__(self, layout, cell):
        cell.flatten(True)
        self.l2n, self.layers = layout_nets.extract(layout, cell, CONDUCTORS, ["Metal1", "Metal2"])
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.gates = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "GatPoly")))
        self.metal1 = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal1")))

    def names(self):
        return sorted(net.expanded_name() for net in self.circuit.each_net())

    def at(self, layer_name, point):
        net = self.l2n.probe_net(self.layers[layer_name], point)
        return None if net is None else net.expanded_name()

    def area(self, name, layer_name):
        net = self.circuit.net_by_name(name)
        return self.l2n.shapes_of_net(net, self.layers[layer_name], True).area()

    def device(self, active):
        """Gate net and drain net of the device on Activ box active. A dummy's plate covers all its
        strips, so its first piece stands for the drain."""
        channel = next((self.gates & db.Region(active)).each()).bbox().center()
        strips = sorted((self.metal1 & db.Region(active)).merged().each(), key=lambda piece: piece.bbox().left)
        drain = strips[1] if len(strips) > 1 else strips[0]
        return self.at("GatPoly", channel), self.at("Metal1", drain.bbox().center())


def units(layout, cell, device):
    """Activ box of every MOS instance, in the cell's frame."""
    active = pdk.layer(layout, "Activ")
    return [child.cell.bbox_per_layer(active).transformed(child.trans)
            for child in cell.each_inst() if child.cell.name.startswith(device)]


@pytest.mark.parametrize("sizes, parameter", [
    ({"halves": 3}, "halves"),
    ({"halves": 0}, "halves"),
    ({"halves": 1}, "halves"),
    ({"halves": -2}, "halves"),
    ({"halves": 2.0}, "halves"),
    ({"halves": True}, "halves"),
    ({"device": "nokit_nmos"}, "device"),
    ({"w_um": 0.145}, "w_um"),
    ({"w_um": 10.005}, "w_um"),
    ({"w_um": 1.002}, "w_um"),
    ({"w_um": 0.59, "fingers": 2}, "w_um"),
    ({"l_um": 0.125}, "l_um"),
    ({"l_um": 10.005}, "l_um"),
    ({"l_um": 0.502}, "l_um"),
    ({"fingers": 0}, "fingers"),
    ({"w_um": 20.2, "fingers": 101}, "fingers"),
    ({"ring_width_um": 0.515}, "ring_width_um"),
    ({"ring_width_um": 0.6 + 1e-4}, "ring_width_um"),
    ({"w_um": 2.0, "fingers": 2, "stack": 0}, "stack"),
    ({"w_um": 2.0, "fingers": 2, "stack": 1.0}, "stack"),
    ({"w_um": 2.0, "fingers": 2, "stack": True}, "stack"),
    ({"w_um": 2.0, "fingers": 2, "stack": 4}, "stack"),
    ({"w_um": 6.0, "fingers": 6, "stack": 4}, "stack"),
])
def test_refused(sizes, parameter):
    with pytest.raises(ValueError, match=parameter):
        draw(**sizes)


@pytest.mark.parametrize("sizes", [
    {"halves": 2},
    {"halves": 4},
    {"halves": 6},
    {"w_um": 0.15},
    {"w_um": 10.0},
    {"w_um": 0.6, "fingers": 2},
    {"w_um": 15.0, "fingers": 100},
    {"l_um": 0.13},
    {"l_um": 10.0},
    {"ring_width_um": 0.52},
    {"device": "pmos"},
    {"w_um": 2.0, "fingers": 2, "stack": 1},
    {"w_um": 2.0, "fingers": 2, "stack": 2},
    {"w_um": 6.0, "fingers": 6, "stack": 3},
])
def test_just_inside_draws(sizes):
    layout, cell = draw(**sizes)
    assert texts(layout, cell, "Metal2.text") == ["DA", "DB", "GA", "GB", "S"]


@pytest.mark.parametrize("device, ring", [("nmos", "VSS"), ("pmos", "VDD")])
def test_ports_and_units(device, ring):
    layout, cell = draw(device=device, halves=4, w_um=2.0, fingers=2)
    assert texts(layout, cell, "Metal1.text") == [ring]
    assert texts(layout, cell, "Metal2.text") == ["DA", "DB", "GA", "GB", "S"]
    assert len(units(layout, cell, device)) == 2 * 4 + 4


def test_pattern():
    assert pair.pattern(2) == [["A", "B"], ["B", "A"]]
    assert pair.pattern(4) == [["A", "B", "B", "A"], ["B", "A", "A", "B"]]
    assert pair.pattern(6) == [["A", "B", "B", "A", "A", "B"], ["B", "A", "A", "B", "B", "A"]]
    assert pair.pattern(8) == [["A", "B", "B", "A", "A", "B", "B", "A"], ["B", "A", "A", "B", "B", "A", "A", "B"]]


@pytest.mark.parametrize("halves", [2, 4, 6, 8])
def test_row_ends_are_shared(halves):
    ends = [tag for row in pair.pattern(halves) for tag in (row[0], row[-1])]
    assert ends.count("A") == ends.count("B")


# A gradient that is quadratic along the rows only cancels when A and B have equal second moments there.
@pytest.mark.parametrize("halves", [2, 4, 6, 8])
def test_quadratic_gradient_cancels(halves):
    centre = (halves - 1) / 2
    moments = {"A": 0.0, "B": 0.0}
    for row in pair.pattern(halves):
        for column, tag in enumerate(row):
            moments[tag] += (column - centre) ** 2
    assert moments["A"] == moments["B"]


@pytest.mark.parametrize("device, halves", [("nmos", 2), ("nmos", 4), ("pmos", 6), ("pmos", 8)])
def test_drawn_units_share_one_centre(device, halves):
    layout, cell = draw(device=device, halves=halves, w_um=2.0, fingers=2)
    boxes = units(layout, cell, device)
    ring = texts(layout, cell, "Metal1.text")[0]
    nets = Nets(layout, cell)
    groups = {"A": [], "B": [], ring: []}
    for box in boxes:
        gate, drain = nets.device(box)
        tag = {("GA", "DA"): "A", ("GB", "DB"): "B", (ring, ring): ring}[(gate, drain)]
        groups[tag].append(box.center())
    assert [len(groups[tag]) for tag in ("A", "B", ring)] == [halves, halves, 4]
    centres = {tag: (sum(p.x for p in groups[tag]) / halves, sum(p.y for p in groups[tag]) / halves)
               for tag in ("A", "B")}
    assert centres["A"] == pytest.approx(centres["B"], abs=1)


@pytest.mark.parametrize("halves", [2, 4, 8])
def test_nets_are_apart(halves):
    layout, cell = draw(halves=halves)
    assert Nets(layout, cell).names() == ["DA", "DB", "GA", "GB", "S", "VSS"]


@pytest.mark.parametrize("sizes", [
    {"device": "nmos", "halves": 2, "w_um": 6.0, "l_um": 1.0, "fingers": 6, "stack": 6},
    {"device": "nmos", "halves": 4, "w_um": 2.5, "l_um": 1.0},
    {"device": "pmos", "halves": 8, "w_um": 2.0, "l_um": 0.5, "fingers": 2},
    {"device": "nmos", "halves": 6, "w_um": 0.32, "l_um": 0.13, "fingers": 2},
])
def test_wiring_is_matched(sizes):
    layout, cell = draw(**sizes)
    nets = Nets(layout, cell)
    for first, second in (("GA", "GB"), ("DA", "DB")):
        for layer_name in CONDUCTORS:
            assert nets.area(first, layer_name) == nets.area(second, layer_name), (first, second, layer_name)


@pytest.mark.parametrize("sizes", [
    {"w_um": 0.32, "l_um": 0.13, "fingers": 2, "halves": 6},
    {"w_um": 0.15, "l_um": 0.13, "device": "pmos", "halves": 2, "ring_width_um": 0.52},
    {"w_um": 2.5, "l_um": 1.0, "halves": 4},
    {"w_um": 2.0, "l_um": 0.5, "fingers": 2, "device": "pmos", "halves": 8},
])
def test_metal1_keeps_its_space(sizes):
    layout, cell = draw(**sizes)
    metal = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal1"))).merged()
    assert metal.space_check(round(pdk.rules()["M1_b"] * 1000)).count() == 0
