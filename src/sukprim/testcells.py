"""The primitive test cells that signoff/prims.toml lists, one builder each."""

from . import caparray, draw, guard_ring, mirror, mos, npnarray, pair, pdk, resarray


def ringed_device(cell, device, width_um=None):
    """One contacted MOS inside the ring it needs (width_um wide, default the kit's smallest tap), ports D,
    G, S and the ring's net. signoff's LVS refuses a schematic with no device, so a ring test cell can't
    be a bare ring."""
    unit = mos.unit(cell, device, 1000, 500, 1, 0, 0)
    draw.port(cell, "Metal1", "S", unit.strips[0])
    draw.port(cell, "Metal1", "D", unit.strips[1])
    draw.port(cell, "Metal1", "G", unit.gate)
    kind = "p" if device == "nmos" else "n"
    guard_ring.guard_ring(cell, unit.box.enlarged(1500, 1500), kind, width_um)


RES_2X4 = (("A", 4, "series"), ("B", 4, "series"))
RES_BANDGAP = (("R1", 48, "series"), ("R2A", 402, "series"), ("R2B", 402, "series"), ("R3", 232, "series"))
RES_2ROW_W050 = (("A", 2, "series"), ("B", 2, "parallel"))
RES_2ROW_W075 = (("A", 2, "series"), ("B", 4, "parallel"))
RES_2ROW_W0555 = (("A", 2, "series"), ("B", 2, "series"))

BUILDERS = {
    "guard_ring_p": lambda cell: ringed_device(cell, "nmos"),
    "guard_ring_n": lambda cell: ringed_device(cell, "pmos"),
    # a ring wide enough for five contact rows, and a ring whose width is an odd number of 5 nm steps
    "guard_ring_p_w166": lambda cell: ringed_device(cell, "nmos", 1.66),
    "guard_ring_n_w0525": lambda cell: ringed_device(cell, "pmos", 0.525),
    "mirror_cc_n4": lambda cell: mirror.mirror_cc(cell, "nmos", w_um=2.0, l_um=1.0, fingers=2, ratio=1, units=4, rows=1),
    "mirror_cc_p8": lambda cell: mirror.mirror_cc(cell, "pmos", w_um=3.0, l_um=2.0, fingers=2, ratio=1, units=8, rows=2),
    "mirror_cc_n2x8": lambda cell: mirror.mirror_cc(cell, "nmos", w_um=1.0, l_um=0.5, fingers=1, ratio=4, units=2, rows=2),
    # kit minimum sizes and the narrowest ring, where the PCell's strips overhang Activ
    "mirror_cc_n2x6": lambda cell: mirror.mirror_cc(cell, "nmos", w_um=0.32, l_um=0.13, fingers=2, ratio=3, units=2,
                                                    rows=2, ring_width_um=0.52),
    "mirror_cc_p1x2": lambda cell: mirror.mirror_cc(cell, "pmos", w_um=0.15, l_um=0.13, fingers=1, ratio=2, units=1,
                                                    rows=1, ring_width_um=0.52),
    # the bandgap's M1, M2 and M3, gates on G; each 20/20 um unit is two chains of two 10/10 um fingers,
    # because the PCell draws no finger longer than 10 um
    "mirror_cc_p2x2x2": lambda cell: mirror.mirror_cc(cell, "pmos", w_um=40.0, l_um=10.0, fingers=4, ratio=1,
                                                      units=2, rows=2, outputs=2, diode=False, stack=2),
    # a ring width that is an odd number of 5 nm steps
    "mirror_cc_n4_ring1235": lambda cell: mirror.mirror_cc(cell, "nmos", w_um=2.0, l_um=1.0, fingers=2, ratio=1, units=4,
                                                           rows=1, ring_width_um=1.235),
    # a gate length that is an odd number of 5 nm steps, which gives rails of such a length
    "mirror_cc_n4_l1005": lambda cell: mirror.mirror_cc(cell, "nmos", w_um=2.0, l_um=1.005, fingers=2, ratio=1, units=4,
                                                        rows=1),
    # input pairs of the bandgap op-amp (W/L 10 a device) and a PMOS pair
    "pair_cc_n4": lambda cell: pair.pair_cc(cell, "nmos", w_um=2.5, l_um=1.0, fingers=1, halves=4),
    "pair_cc_p8": lambda cell: pair.pair_cc(cell, "pmos", w_um=2.0, l_um=0.5, fingers=2, halves=8),
    # twenty 0.5 um fingers a unit inside a ring wide enough for five contact rows
    "pair_cc_n2x20_ring2000": lambda cell: pair.pair_cc(cell, "nmos", w_um=10.0, l_um=1.0, fingers=20, halves=2,
                                                        ring_width_um=2.0),
    # the bandgap's A1 pair at 12/60 um a device, two units of one chain of six 6/10 um fingers
    "pair_cc_n2x60": lambda cell: pair.pair_cc(cell, "nmos", w_um=36.0, l_um=10.0, fingers=6, halves=2, stack=6),
    # gate tabs centred on a gate of odd length
    "pair_cc_n2_l1005": lambda cell: pair.pair_cc(cell, "nmos", w_um=2.5, l_um=1.005, fingers=1, halves=2),
    # Ca and Cb of the block, 1 pF each
    "cap_array_2x8": lambda cell: caparray.cap_array(cell, w_um=9.1, l_um=9.1, units=8, groups=2),
    # smaller units, whose top plates are drawn taller than the MIM to land both lanes
    "cap_array_2x32": lambda cell: caparray.cap_array(cell, w_um=5.0, l_um=5.0, units=32, groups=2),
    # the kit's narrowest MIM at just over 10 fF, whose top plates are drawn wider than the MIM
    "cap_array_2x4": lambda cell: caparray.cap_array(cell, w_um=1.14, l_um=6.0, units=4, groups=2),
    # the bandgap core's 1:8 at one and at four units a side, and Q1:Q2 of the bandgap at 25:200 on 15 by 15
    "npn_array_1x8": lambda cell: npnarray.npn_array(cell, units=1, ratio=8),
    "npn_array_4x32": lambda cell: npnarray.npn_array(cell, units=4, ratio=8),
    "npn_array_25x200": lambda cell: npnarray.npn_array(cell, units=25, ratio=8),
    # a matched pair of four-unit chains in one row
    "res_array_2x4": lambda cell: resarray.res_array(cell, w_um=1.0, l_um=3.865, groups=RES_2X4, rows=1),
    # R1, R2A, R2B and R3 of the bandgap in two rows
    "res_array_bandgap": lambda cell: resarray.res_array(cell, w_um=1.0, l_um=3.865, groups=RES_BANDGAP, rows=2),
    # the kit's smallest rppd in two rows, a series and a parallel group; and a narrow unit in two rows,
    # where a series chain's jog between the rows passes the other groups' ports
    "res_array_2row_w050": lambda cell: resarray.res_array(cell, w_um=0.5, l_um=0.5, groups=RES_2ROW_W050, rows=2),
    "res_array_2row_w075": lambda cell: resarray.res_array(cell, w_um=0.75, l_um=2.0, groups=RES_2ROW_W075, rows=2),
    # heads of an odd width in one row and in two
    "res_array_2x4_w1005": lambda cell: resarray.res_array(cell, w_um=1.005, l_um=4.0, groups=RES_2X4, rows=1),
    "res_array_2row_w0555": lambda cell: resarray.res_array(cell, w_um=0.555, l_um=4.0, groups=RES_2ROW_W0555, rows=2),
}


def build(name):
    layout = pdk.new_layout()
    cell = layout.create_cell(name)
    BUILDERS[name](cell)
    return layout, cell
