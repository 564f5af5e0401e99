"""The bandgap of scref as one cell: the resistor array across the top, a band of Metal5 trunks under it,
and under the band the npn array, the M1:M2:M3 mirror, A1's input pair, the start-up's npn and two rows
of single devices, each in its own guard ring."""

import klayout.db as db

from . import draw, mirror, npnarray, pair, pdk, resarray, route
from .row import Device, device_row

RESISTORS = (("R1", 48, "series"), ("R2A", 402, "series"), ("R2B", 402, "series"), ("R3", 232, "series"))

# sizes of cells/bandgap.spice; a stack is a chain of fingers in series, drawn as one unit
CORE_ROW = (
    Device("XM1C", 20.0, 2.0, 2, drain="A", gate="VC", source="DM1"),
    Device("XM2C", 20.0, 2.0, 2, drain="B", gate="VC", source="DM2"),
    Device("XM3C", 20.0, 2.0, 2, drain="VBG", gate="VC", source="DM3"),
    Device("XMKB", 4.0, 10.0, 4, drain="VC", gate="VC", source="VDD", stack=4),
    Device("XML1", 16.0, 10.0, 2, drain="N1", gate="N1", source="VDD", stack=2),
    Device("XML2", 16.0, 10.0, 2, drain="PBIAS", gate="N1", source="VDD", stack=2),
    Device("XM4", 8.0, 10.0, 1, drain="NB", gate="PBIAS", source="VDD"),
    Device("XMS1", 0.5, 2.0, 1, drain="CS", gate="CS", source="VDD"),
    Device("XMS2", 8.0, 2.0, 1, drain="S", gate="CS", source="VDD"),
    Device("XMS4", 0.5, 1.0, 1, drain="SB", gate="S", source="VDD"),
    Device("XMSC", 10.0, 10.0, 1, drain="VDD", gate="CS", source="VDD"),
    Device("XMS8", 10.0, 4.0, 1, drain="CL", gate="CL", source="VDD"),
    Device("XMS11", 0.5, 1.0, 1, drain="CL", gate="SB", source="VDD"),
)
SINK_ROW = (
    Device("XMKS", 1.0, 8.0, 1, drain="VC", gate="NB", source="VSS"),
    Device("XMA1C", 80.0, 1.0, 8, drain="N1", gate="B", source="D1"),
    Device("XMA2C", 80.0, 1.0, 8, drain="PBIAS", gate="A", source="D2"),
    Device("XMT", 4.0, 4.0, 1, drain="TAIL", gate="NB", source="VSS"),
    Device("XMB", 4.0, 4.0, 1, drain="NB", gate="NB", source="VSS"),
    Device("XMS3", 0.75, 10.0, 5, drain="S", gate="VDD", source="VSS", stack=5),
    Device("XMS5", 0.5, 1.0, 1, drain="SB", gate="S", source="VSS"),
    Device("XMS6", 0.6, 5.0, 2, drain="PBIAS", gate="SB", source="VSS", stack=2),
    Device("XMS7", 0.5, 2.0, 1, drain="VC", gate="SB", source="VSS"),
    Device("XMS9", 0.5, 1.0, 1, drain="CL", gate="SB", source="PBIAS"),
    Device("XMS10", 0.5, 1.0, 1, drain="N1", gate="SB", source="PBIAS"),
)

# block ports onto bandgap nets
RES_NETS = {"R1_1": "B", "R1_2": "QB", "R2A_1": "A", "R2A_2": "VSS", "R2B_1": "B", "R2B_2": "VSS",
            "R3_1": "VBG", "R3_2": "VSS", "VSS": "VSS"}
CORE_NETS = {"C1": "A", "E1": "VSS", "C2": "QB", "E2": "VSS", "VSS": "VSS"}
SENSE_NETS = {"C1": "CS", "C2": "CS", "B1": "A", "B2": "A", "E1": "VSS", "E2": "VSS", "VSS": "VSS"}
MIRROR_NETS = {"REF": "DM1", "OUT1": "DM2", "OUT2": "DM3", "G": "PBIAS", "S": "VDD", "VDD": "VDD"}
PAIR_NETS = {"GA": "B", "GB": "A", "DA": "D1", "DB": "D2", "S": "TAIL", "VSS": "VSS"}

# Metal5 tracks from the resistor array down; A and B side by side, away from the start-up and the supplies.
# S is held low by a weak pull-down while the supply ramps, so it sits at the edge beside VSS, away from CS,
# SB and VDD, which rise with the supply.
TRACKS = ("S", "VSS", "VBG", "QB", "B", "A", "DM1", "DM2", "DM3", "PBIAS", "VC", "N1", "D1", "D2", "NB", "TAIL",
          "CS", "SB", "CL", "VDD")
WIDE = {"QB": 1000, "B": 1000}    # in series with R1
TRACK_SPACE = 400
BLOCK_SPACE = 3000                # ring to ring
BAND_CLEARANCE = 3000             # from the blocks to the nearest track
PORTS = ("VDD", "VSS", "VBG", "PBIAS")
SIDE_PORTS = ("VBG", "PBIAS")


def harvest(cell):
    """Port labels of a primitive drawn into cell, as {name: [(metal, merged region)]}; the labels and
    pin shapes are removed, because only the block's own ports may carry labels."""
    layout = cell.layout()
    pins = {}
    for metal in route.METALS[:4]:
        texts = cell.shapes(pdk.layer(layout, f"{metal}.text"))
        metal_region = db.Region(cell.begin_shapes_rec(pdk.layer(layout, metal))).merged()
        for shape in list(texts.each()):
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            region = metal_region.interacting(probe)
            if region.is_empty():
                raise ValueError(f"label {shape.text.string} of {cell.name} is on no {metal}")
            pins.setdefault(shape.text.string, []).append((metal, region))
        texts.clear()
        cell.shapes(pdk.layer(layout, f"{metal}.pin")).clear()
    return pins


def bandgap(top):
    layout = top.layout()

    blocks = {
        "rows_p": (lambda cell: device_row(cell, "pmos", CORE_ROW), None),
        "mirror": (lambda cell: mirror.mirror_cc(cell, "pmos", w_um=40.0, l_um=10.0, fingers=4, stack=2, ratio=1,
                                                 units=2, rows=2, outputs=2, diode=False), MIRROR_NETS),
        "npn": (lambda cell: npnarray.npn_array(cell, units=25, ratio=8), CORE_NETS),
        "sense": (lambda cell: npnarray.npn_array(cell, units=1, ratio=8, diode=False), SENSE_NETS),
        "pair": (lambda cell: pair.pair_cc(cell, "nmos", w_um=36.0, l_um=10.0, fingers=6, stack=6, halves=2),
                 PAIR_NETS),
        "rows_n": (lambda cell: device_row(cell, "nmos", SINK_ROW), None),
        "res": (lambda cell: resarray.res_array(cell, w_um=1.0, l_um=3.865, groups=RESISTORS, rows=2), RES_NETS),
    }
    cells = {}
    pins = []
    for name, (draw_into, nets) in blocks.items():
        cell = layout.create_cell(f"bandgap_{name}")
        drawn = draw_into(cell)
        found = harvest(cell)
        if nets is None:
            for net, boxes in drawn[0].items():
                found.setdefault(net, []).extend(("Metal2", db.Region(box)) for box in boxes)
            nets = {port: port for port in found}
        cells[name] = (cell, found, nets)

    # the npn array in the middle, the mirror and the p row to its left, the pair, the n row and the start-up's
    # npn to its right, and the resistor array across the top
    sizes = {name: cell.bbox() for name, (cell, _, _) in cells.items()}
    npn = sizes["npn"]
    corners = {"npn": (0, 0)}
    y = 0
    for name in ("mirror", "rows_p"):
        corners[name] = (-BLOCK_SPACE - sizes[name].width(), y)
        y += sizes[name].height() + BLOCK_SPACE
    y = 0
    for name in ("pair", "rows_n", "sense"):
        corners[name] = (npn.width() + BLOCK_SPACE, y)
        y += sizes[name].height() + BLOCK_SPACE
    lower_top = max(corners[name][1] + sizes[name].height() for name in corners if name != "npn")

    # Metal5 tracks over the npn array, clear of the blocks beside it
    y = lower_top + BAND_CLEARANCE
    tracks = {}
    for net in reversed(TRACKS):
        width = WIDE.get(net, route.WIDTH)
        tracks[net] = (y + width // 2, width)
        y += width + TRACK_SPACE
    band_top = y
    corners["res"] = (draw.span(0, npn.width(), sizes["res"].width())[0],
                      max(band_top + BAND_CLEARANCE, npn.height() + BLOCK_SPACE))

    for name, (cell, found, nets) in cells.items():
        box = sizes[name]
        shift = db.Trans(corners[name][0] - box.left, corners[name][1] - box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), shift))
        for port, places in found.items():
            pins += [(nets[port], metal, region.transformed(shift)) for metal, region in places]

    # every pin onto its trunk
    router = route.Router(top)
    for net, (track, width) in tracks.items():
        router.trunk(net, track, width)
    for net, _, region in pins:
        router.reserve(net, region)
    for net, metal, region in sorted(pins, key=lambda pin: (pin[0], pin[2].bbox().left)):
        router.pin(net, metal, region)
    trunks = router.finish()

    # VBG and PBIAS run out to the right-hand edge, where the V-I converter sits in scref
    right = top.bbox().right
    for net in SIDE_PORTS:
        extension = db.Box(trunks[net].right, trunks[net].bottom, right, trunks[net].top)
        draw.rect_box(top, "Metal5", extension)
        trunks[net] += extension

    for net in PORTS:
        trunk = trunks[net]
        low, high = draw.span(trunk.bottom, trunk.top, route.WIDTH)
        label = db.Box(trunk.right - 2 * route.WIDTH, low, trunk.right, high)
        draw.port(top, "Metal5", net, label)
    return trunks
