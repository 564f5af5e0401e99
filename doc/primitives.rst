Primitives
==========

Every primitive is a Python function that draws into a klayout.db cell from the kit's SG13_dev
PCells and plain shapes. Sizes are given in um and are checked against the kit's own tables
before anything is drawn: design rules come from the DRC deck's ``sg13g2_tech_default.json``,
device limits from the PCell library's ``sg13g2_tech.json`` and layer numbers from
``sg13g2.lyp``. Ports are labelled on metal, pin and text layer, in the cell that the function
draws into.

Guard ring
----------

``guard_ring.guard_ring(cell, inner, kind, width_um)`` draws a closed ring of tap around the box
``inner`` (database units of 1 nm). A ``p`` ring is P+ Activ in pSD on the substrate, labelled
VSS. An ``n`` ring is N+ Activ, and NWell covers the ring and everything inside it, so PMOS
devices inside share the well, labelled VDD. Contacts run all round in one row, and Metal1
covers the whole ring.

The ring is drawn from plain shapes with the kit's rules and not from ptap1 and ntap1, because
the kit's ntap1 puts nBuLay under itself.

=========  ===============================================  ==========
Parameter  Meaning                                          Range
=========  ===============================================  ==========
kind       ``p`` (substrate, VSS) or ``n`` (NWell, VDD)
width_um   ring width                                       0.52 um and up, on the 5 nm grid; default 0.78 um
=========  ===============================================  ==========

Common-centroid mirror
----------------------

``mirror.mirror_cc(cell, device, w_um, l_um, fingers, ratio, units, rows)`` places ``units``
reference devices (A) and ``ratio * units`` output devices (B), each one sg13_lv PCell of
``w_um`` over all its ``fingers`` by ``l_um``. In one row the order is mirrored about the centre,
so any group with an odd count must sit in the middle and two odd groups are refused. In two rows
the second row is the first one reversed (point symmetry), so both groups need even counts. For
example 1:1 with four units a side gives ``B A B A A B A B`` in one row, and two rows of eight
give ``A B A B A B A B`` over ``B A B A B A B A``.

Each row ends in a dummy whose gate, source and drain sit on one Metal1 plate tied to the ring.
Source and drain strips rise on Metal1 to three Metal2 rails (S, REF, OUT), and the gate bars of
all active units lie on one Metal1 band, shared by both rows. Metal3 columns join the rails of
the two rows: REF next to the left dummy, where it also drops onto the gate band and makes the
reference a diode, S at the centre and OUT next to the right dummy. A guard ring of the kind that
the device needs encloses the whole.

=====  ===============================================
Port   Function
=====  ===============================================
REF    reference drain and all gates (diode)
OUT    output drain
S      common source
VSS    ring and substrate (nmos); VDD for pmos, ring and NWell
=====  ===============================================

The generator refuses a W or L under the kit's minimum or above its maximum, sizes off the
5 nm grid, a finger width under 0.3 um that is no multiple of 10 nm (the PCell then draws no
contacts), a ratio or unit count under one and counts that cannot share one centre.

Test cells
----------

================  ======  =====================================  =====  ====
Cell              Device  Unit (W/L, fingers)                    Ratio  Rows
================  ======  =====================================  =====  ====
guard_ring_p      nmos    1/0.5 um, 1, inside a p ring
guard_ring_n      pmos    1/0.5 um, 1, inside an n ring
mirror_cc_n4      nmos    2/1 um, 2, four units a side           1:1    1
mirror_cc_n2x8    nmos    1/0.5 um, 1, two against eight         1:4    2
mirror_cc_p8      pmos    3/2 um, 2, eight units a side          1:1    2
mirror_cc_n2x6    nmos    0.32/0.13 um, 2, two against six       1:3    2
mirror_cc_p1x2    pmos    0.15/0.13 um, 1, one against two       1:2    1
================  ======  =====================================  =====  ====

mirror_cc_n2x6 and mirror_cc_p1x2 use the kit's minimum length, fingers under 0.3 um and the
narrowest ring (0.52 um). Under 0.3 um the PCell's source and drain strips overhang Activ, and
the gate bar is placed to keep Metal1 space from them.

A ring with nothing inside is refused by signoff's LVS (the schematic holds no device), so each
guard ring test cell holds one transistor with its ports D, G and S on its Metal1.

Mirror figures
--------------

The mirror bench holds each output drain at its reference drain voltage and prints
``ratio_err_pct`` for every mirror and the signed ``ratio_pct`` for mirror_cc_p8 alone, because
a mismatch statistic takes one value a run. The mirrors are extracted with wire resistance
(``parasitics = "rc"``), so the source rails show.

Figures from ``signoff run signoff/prims.toml`` on the extracted layouts, commit e6e5d36:

==============  ========  =======  ========  =====================  =====================
Cell            tt        ss_hot   ff_cold   ss_cold_fastpassives   ff_hot_slowpassives
==============  ========  =======  ========  =====================  =====================
mirror_cc_n4    0.0086    0.0067   0.0106    0.0102                 0.0070
mirror_cc_n2x8  0.0011    0.0000   0.0020    0.0025                 0.0007
mirror_cc_n2x6  0.0011    0.0011   0.0011    0.0008                 0.0015
mirror_cc_p1x2  0.0007    0.0006   0.0008    0.0008                 0.0006
mirror_cc_p8    0.0007    0.0003   0.0009    0.0003                 0.0019
==============  ========  =======  ========  =====================  =====================

All are ``ratio_err_pct`` in %, against the specification's 0.5%. The mismatch sigma of
mirror_cc_p8's ratio over 30 samples at tt is 0.55% (stretch row mirror_sigma, no limit). Note
that the seeds draw for every device in the deck, so this figure moves a little when a mirror is
added to the bench. The pytest ``test_mirror_bench_against_drawn_sizes`` runs the same bench on
the schematics at tt and holds each current ratio within 1% of the ratio of the schematic's W/L
sums (1, 4, 3, 2 and 1).
