Own layout checks
=================

The kit's DRC deck and signoff's LVS judge neither guard rings, nor whether a matched array is
really common-centroid, nor whether its rows still end in dummies, and the specification asks for
two of the kit's rules (LU.b and the wide-metal spacings) to be measured by a script of our own as
well. The checks in
``src/sukprim/checks/`` do this on the built GDS alone, with no knowledge of the generator that
drew it. Each is a KLayout Python module with a command line::

    python -m sukprim.checks.guard_ring build/gds/npn_array_1x8.gds [more.gds ...] [--cell NAME]

A check prints ``PASS`` or ``FAIL`` with the cell's name, then the worst value that it measured,
where it lies (in the cell's um) and the limit. It exits with 0 when every file passes, 1 on a
violation and 2 when a file can't be checked: a missing file, a file that is no readable layout,
a ``--cell`` that the file lacks, a file with several top cells and no ``--cell``, or a layer that
the check needs and the cell does not hold. A check that can't run never reads as a pass.

``make check`` runs all five on the built layouts and fails if any of them fails. CI runs it after
``make layout``.

======================  =====================================================  ===========================
Check                   Rule                                                   Cells
======================  =====================================================  ===========================
``guard_ring``          every device inside one closed ring of the right tap   guard_ring, mirror_cc,
                        kind, contacted along its length, on its supply        pair_cc, npn_array
``latchup``             LU.b: every part of N+ Activ outside NWell within      guard_ring, mirror_cc,
                        20 um of a contacted substrate tie                     pair_cc, npn_array
``wide_metal``          M1.e, M1.f, Mn.e, Mn.f and TM2.bR, spacing beside      every cell
                        wide metal over a long parallel run
``centroid``            the matched groups of an array share one centroid      mirror_cc, pair_cc,
                        within 5 nm                                            cap_array, npn_array
``dummies``             the device at each end of every row is a dummy, with   mirror_cc, pair_cc,
                        all its terminals on one net                           res_array, the bandgap's
                                                                               three arrays
======================  =====================================================  ===========================

Distances to a set of shapes (the ring's contacts, the substrate ties) are measured by growing
the set with a polygon inscribed in a circle, with vertices on both axes, and finding the
smallest radius by bisection to 1 nm. A distance along an axis is therefore exact, and one in
any other direction reads slightly long, never short. The guard ring check uses a 16-sided
polygon, which reads up to 2% long off the axes, because the rings carry hundreds of contacts.

Guard ring
----------

The devices of a cell are its MOS channels (GatPoly over Activ) and its npn13G2 emitter windows
(EmWind). A device outside NWell needs a ring of ptap (Activ under pSD, outside NWell), and a
device inside NWell a ring of ntap (Activ under neither pSD nor nSD.block, inside NWell). A ring
is a merged tap polygon with exactly one opening. Every device must lie in the opening of a ring
of its kind, and it belongs to the tightest such ring. A ring with a slit of one grid step is no
longer a polygon with an opening, so the devices in it fail, and the check names the first of
them.

Along each ring that holds a device, every point must lie within 1 um of a contact on it, which
holds for a ring contacted at the kit's pitch and fails where contacts are missing over about
2 um. The Metal1 under every one of the ring's contacts must be on the net of the supply label,
VSS for a ptap ring and VDD for an ntap ring, found through the metal stack from the labels on
the text layers.

A block such as the bandgap places every primitive in its own ring, and the check judges it
ring by ring. Each ring gets its own lines, which begin with its lower left corner and the
number of devices it holds. A ring that holds every device of its kind is given by its size
alone.

The npn arrays have a substrate mesh round every unit as well, but the mesh has one opening per
unit and so counts as no ring. The planted fault ``missing_guard_ring`` leaves the ring out of
the npn array, and its entry in ``signoff/prims.toml`` runs ``make check-guard-ring``, which must
fail and print ``no closed ptap ring``.

Latch-up, LU.b
--------------

N+ area and substrate tie are taken as the kit's deck derives them. The substrate is everything
outside NWell and PWell.block. An N+ area is Activ under neither pSD nor nSD.block on the
substrate, and a tie is Activ under pSD on the substrate that carries at least one contact. The
kit's deck counts an uncontacted p+ area as a tie, and so does not the check. The figure is the
distance from the farthest part of any N+ area to the nearest tie, against the 20 um of rule
LU_b in the kit's rule table. Note that the kit's own LU.b flags an N+ area only when no part
of it lies within reach of a tie, so ours is stricter for large areas.

A cell with no N+ area outside NWell, such as a PMOS mirror, passes with a line that says so.
N+ with no tie at all, or more than twice the limit from one, is a violation.

Wide-metal spacing
------------------

The rules are read from the kit's rule table: M1.e (0.22 um beside Metal1 wider than 0.3 um),
Mn.e on Metal2 to Metal5 (0.24 um beside metal wider than 0.39 um), both over a parallel run
above 1 um, M1.f and Mn.f (0.6 um where width and run pass 10 um) and TM2.bR (5 um beside
TopMetal2 wider than 5 um over a run above 50 um). The wide part of a layer is its opening by
half the width, so metal of exactly the width stays out. The check measures the separation
between the whole layer and its wide part, with the run taken as the projection of one edge on
the other, as in the kit's deck, and searches to twice each limit so that a passing cell still
shows its nearest value.

Shielding is off. With KLayout's default shielding, which the kit's deck uses, a pair between two
wide lines is dropped, because the edge of the one wide line shields the other; two 1 um lines
0.2 um apart gave no marker in the kit's M1.e and two with shielding off. TM2.bR is a recommended
rule, which the kit's deck runs only when asked.

The run is taken edge by edge. A neighbour whose edge is split by a jog of one grid step runs
under the limit over 1.6 um and is not judged, because each piece runs only 0.8 um. The case
``wm_jogged_run`` stays in as a listed miss (``tests/misses.txt``); the kit's deck has the same
gap.

Common centroid
---------------

The devices come from their markers (MOS channels, npn13G2 emitter windows, MIM), and each device's
group is the set of net names on its terminals: gate and both diffusions for a MOS, the Metal1 over
the emitter for an npn13G2, the TopMetal1 over the MIM for a capacitor. The nets are traced through
the whole conductor stack and named by the labels, and an unlabelled net stays apart in every
instance. Devices of one kind that share an unlabelled net are one series chain, such as the fingers
of a PCell whose inner strips are left unwired, and the chain's group is the set of labelled nets on
all its devices. Devices whose terminals are all on VSS or VDD are dummies and are left out. The
centroid of a group is the area-weighted centre of its markers, and the figure is the largest
distance between the centroids of any two groups, against one 5 nm grid step. The whole cell is
taken as one array, so the check runs on array cells only.

A unit lost from the large side of an npn array moves that side's centroid by the unit's offset
from the centre over the units left. Drawn with one unit of side 2 as a dummy, npn_array_4x32
read 788 nm (corner unit), npn_array_1x8 1396 nm (corner unit, as in the fault
``broken_npn_ratio``), and a 16:128 array 423 nm (corner unit) and 142 nm (the side-2 unit
nearest the centre), and npn_array_25x200 344 nm (corner unit) and 107 nm (nearest the centre),
each matching the hand figure in its test. LVS accepts one unit in 200 lost (0.5% against its 1%),
so the centroid check is what catches it there, and the fault ``lost_npn_unit_large_side`` plants
exactly that corner unit of npn_array_25x200.

Row-end dummies
---------------

Every row of a mirror, pair or resistor array ends in a dummy on both sides, so that the outer units
see the same neighbours as the inner ones. A dummy deleted from a row end passes the kit's DRC and
signoff's LVS, which drops shorted dummies, so we check for it ourselves.

The devices are MOS channels (GatPoly over Activ, as for the centroid) and rppd resistors (PolyRes).
A resistor's terminals are the two GatPoly heads that touch its PolyRes body at the ends, each
contacted to Metal1. The kit's rppd has no GatPoly under PolyRes, and poly drawn there is cut out all
the same, so that it can't join the heads. A device is a dummy when all its terminals lie on one net,
which means gate and both diffusions for a MOS channel and both heads for a resistor. In the drawn
arrays the dummies are shorted to the guard ring. The nets are traced through the conductor stack as
for the centroid, and labels only name them, so the check also runs on the bandgap's array sub-cells,
whose labels are removed when the block is built.

Devices of one kind whose markers overlap in y form a row, and markers that only touch stay in two
rows. A unit of several fingers gives several channels in one row. The ends of a row are the devices
with the least and the greatest centre x, and both must be dummies. Rows are counted from the bottom,
and a failure gives the row with its y range, the end, and the device's centre with the nets found on
it. With the left dummy of the upper row deleted, pair_cc_n2x60 reads::

    dummies: FAIL pair_cc_n2x60
        row 2 (MOS, y 0.000 to 6.000 um, 18 devices), left end: no dummy, MOS at (68.720, 3.000) on $I7, GA, S

An unlabelled net is shown by its netlist name (``$I7`` here is an inner node of the unit's series
chain). A cell with neither MOS channels nor PolyRes can't be checked, and neither can a resistor
without exactly two heads, because one head alone would read as a shorted dummy.

The check does not compare a dummy's size or spacing with its neighbours', so a dummy of another
width passes. The npn and capacitor arrays are not checked. From ``make check-dummies`` on the
layouts of commits c163c81 and 1a9fb70, every mirror, pair and resistor test cell and the bandgap's
three arrays pass, in 3.4 s on one core.

The planted fault ``deleted_pair_dummy`` deletes the PCell of the left dummy in the upper row of every
pair and leaves its poly bar, contacts and Metal1 plate in place. Its entry in
``signoff/prims.toml`` runs ``make check-dummies``, which must print ``dummies: FAIL pair_cc_n2x60``.

Figures
-------

From ``make check`` on the layouts of commit 21f95dc, every check passing (npn_array_25x200 and
the resistor arrays from the layouts of commit 09fccc0, and mirror_cc_p2x2x2 and pair_cc_n2x60
from those of commit 7a61860):

=================  =====================  =====================  =======================  ========
Cell               Ring to contact (um)   N+ to tie (um)         Nearest wide space (um)  Centroid
=================  =====================  =====================  =======================  ========
guard_ring_p       0.210                  2.090                  none under 0.44          n/a
guard_ring_n       0.210                  no N+                  none under 0.44          n/a
mirror_cc_n4       0.295                  2.480                  0.300 (M2.e)             0.00 nm
mirror_cc_n2x8     0.237                  4.100                  0.300 (M2.e)             0.00 nm
mirror_cc_p8       0.257                  no N+                  0.300 (M2.e)             0.00 nm
mirror_cc_n2x6     0.242                  3.380                  0.300 (M2.e)             0.00 nm
mirror_cc_p1x2     0.283                  no N+                  0.300 (M2.e)             0.00 nm
pair_cc_n4         0.214                  5.600                  0.300 (M2.e)             0.00 nm
pair_cc_p8         0.242                  no N+                  0.300 (M2.e)             0.00 nm
pair_cc_n2x60      0.300                  9.100                  0.300 (M2.e)             0.00 nm
cap_array_2x8      n/a                    n/a                    none                     0.00 nm
cap_array_2x32     n/a                    n/a                    none                     0.00 nm
cap_array_2x4      n/a                    n/a                    none                     0.00 nm
npn_array_1x8      0.222                  2.100                  0.400 (M2.e, M3.e)       0.00 nm
npn_array_4x32     0.280                  2.100                  0.400 (M2.e, M3.e)       0.00 nm
mirror_cc_p2x2x2   0.242                  no N+                  0.300 (M2.e)             0.00 nm
npn_array_25x200   0.266                  2.100                  0.400 (M2.e, M3.e)       0.00 nm
res_array_2x4      0.297                  no N+                  0.400 (M2.e)             n/a
res_array_bandgap  0.288                  no N+                  0.400 (M2.e)             n/a
=================  =====================  =====================  =======================  ========

The guard ring check takes the PolyRes bodies of the resistor arrays as devices to enclose. The
centroid check does not run on them, because it has no resistor among its device kinds.

The npn arrays' substrate mesh keeps every N+ area within 2.1 um of a tie, and a 16:128 array
drawn outside CI read the same, where a ring alone would leave the centre about 40 um away.

Tests
-----

Each check has tests on small layouts that the tests build from the shape lists in
``tests/cases/checks/``: a case just inside and just past each limit (a ring contact 0.99 and 1.01
um away, N+ at 19.99 and 20.01 um, 0.219 and 0.221 um beside wide Metal1, 0.239 and 0.241 um beside
wide Metal2, 0.59 and 0.61 um for the 10 um rules, 4.99 and 5.01 um for TM2.bR, centroids one and
two grid steps apart, a ring with a slit of one grid step), series chains of two MOS fingers placed
A B B A and A B A B, the same worst value from unequal cases listed in both orders, a diagonal
distance against its hand figure, and a missing file, a text file named ``.gds``, a missing layer
and an unknown cell, each of which must exit non-zero. Every test cell that a check judges passes it
in pytest as well.

The dummies check has a MOS row and a resistor row that pass, each again with an end dummy left out,
the MOS row once more with its shapes in reverse order, two rows where only the upper one is short of
a dummy, and an end dummy whose gate is on a net of its own. Markers that touch in y stay in two rows
and markers that overlap by one grid step form one. A cell with no devices, a resistor with one head,
an empty file and a garbled one must exit with 2. On the built layouts, pair_cc_n2x60 and
pair_cc_n2x20_ring2000 must fail with the PCell of the left dummy deleted from row 1 and with that of
the right dummy deleted from row 2.
