import pytest

from sukprim import mos, pdk
from sukprim.row import RAIL_MIN, Device, device_row


def draw(kind="nmos", devices=None):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    if devices is None:
        devices = [Device("X1", 2.0, 1.0, 2, drain="D", gate="G", source="S")]
    rails, outer = device_row(cell, kind, devices)
    return layout, cell, rails, outer


@pytest.mark.parametrize("index, stack, net", [
    (0, 1, "S"), (1, 1, "D"), (2, 1, "S"),
    (0, 2, "S"), (1, 2, None), (2, 2, "D"), (3, 2, None), (4, 2, "S"),
    (0, 5, "S"), (4, 5, None), (5, 5, "D"),
])
def test_strip_net(index, stack, net):
    assert mos.strip_net(index, stack, "S", "D") == net


@pytest.mark.parametrize("devices, message", [
    ([], "non-empty"),
    ([Device("X1", 1.0, 1.0, 1, "D", "G", "S"), Device("X1", 1.0, 1.0, 1, "D", "G", "S")], "distinct"),
    ([Device("X1", 2.0, 1.0, 2, "D", "G", "S", stack=0)], "stack"),
    ([Device("X1", 3.0, 1.0, 3, "D", "G", "S", stack=2)], "stack"),
    ([Device("X1", 2.0, 1.0, 2, "D", "G", "S", stack=True)], "stack"),
    ([Device("X1", 2.0, 1.0, 2, "D", "G", "S", stack=1.0)], "stack"),
    ([Device("X1", 2.0, 10.005, 2, "D", "G", "S")], "l_um"),
    ([Device("X1", 20.5, 1.0, 2, "D", "G", "S")], "w_um"),
])
def test_refused(devices, message):
    with pytest.raises(ValueError, match=message):
        draw(devices=devices)


def test_rails_cover_their_taps_and_no_more_than_needed():
    devices = [Device("X1", 2.0, 1.0, 2, drain="A", gate="G", source="VSS"),
               Device("X2", 4.0, 10.0, 4, drain="B", gate="A", source="VSS", stack=4),
               Device("X3", 1.0, 1.0, 1, drain="C", gate="G", source="VSS")]
    _, _, rails, outer = draw(devices=devices)
    assert sorted(rails) == ["A", "B", "C", "G", "VSS"]
    assert len(rails["A"]) == 2          # drain above, gate below
    row = max(box.right for boxes in rails.values() for box in boxes) - min(
        box.left for boxes in rails.values() for box in boxes)
    for net, boxes in rails.items():
        for box in boxes:
            assert box.width() >= min(row, RAIL_MIN)
            assert outer.contains(box.p1) and outer.contains(box.p2)
    # VSS has taps on every device, C only on the last one
    assert rails["VSS"][0].width() > 0.9 * row
    assert rails["C"][0].width() < row / 2


def test_chain_leaves_inner_strips_unwired():
    layout, cell, _, _ = draw(devices=[Device("X1", 4.0, 10.0, 4, drain="D", gate="G", source="S", stack=4)])
    vias = [shape.box for shape in cell.shapes(pdk.layer(layout, "Via1")).each()]
    # source and drain strips and the gate tab, one cut each
    assert len(vias) == 3


def test_pmos_row_sits_in_its_well():
    layout, cell, _, outer = draw(kind="pmos")
    well = cell.bbox_per_layer(pdk.layer(layout, "NWell"))
    assert well.contains(outer.p1) and well.contains(outer.p2)
