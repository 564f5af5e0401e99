Primitives
==========

Every primitive is a Python function that draws into a klayout.db cell from the kit's SG13_dev
PCells and plain shapes. Sizes are given in um and are checked against the kit's own tables
before anything is drawn: design rules come from the DRC deck's ``sg13g2_tech_default.json``,
device limits from the PCell library's ``sg13g2_tech.json`` and layer numbers from
``sg13g2.lyp``. Ports are labelled on metal, pin and text layer, in the cell that the function
draws into.

Every primitive at a glance
---------------------------

What ``signoff run signoff/prims.toml`` judged on each primitive's test cells at commit 1a9fb70
(SIGNOFF PASS, 29 cells, the five corners of the specification, faults 4 of 4; the fifth fault,
deleted_pair_dummy, came with the dummies check at commit f4d4719, where the faults check passed
5 of 5). Every test cell passes drc, lvs and pex there; the spec rows run on the cells that a bench
measures, and the worst figure is over those cells and the five corners. The own layout checks of
``make check`` (guard ring, LU.b, wide-metal spacing, common centroid, row-end dummies) run in CI
beside signoff and are described in the own layout checks notes.

.. list-table::
   :header-rows: 1
   :widths: 16 30 22 32

   * - Primitive, call
     - Test cells
     - Signed off
     - Worst figure (limit)
   * - Guard ring, ``guard_ring.guard_ring``
     - guard_ring_p, guard_ring_n, guard_ring_p_w166, guard_ring_n_w0525, and the ring of every
       other test cell
     - drc, lvs, pex; no bench
     - no figure row; the planted fault missing_guard_ring is caught
   * - Common-centroid mirror, ``mirror.mirror_cc``
     - mirror_cc_n4, mirror_cc_n2x8, mirror_cc_p8, mirror_cc_n2x6, mirror_cc_p1x2,
       mirror_cc_p2x2x2 (bench mirror); mirror_cc_n4_ring1235, mirror_cc_n4_l1005 (no bench)
     - drc, lvs, pex; row mirror_ratio
     - 0.270% (0.5%), mirror_cc_p2x2x2 OUT2 at ff_hot_slowpassives; stretch mirror_sigma 0.553%
       at tt (no limit)
   * - Cross-coupled pair, ``pair.pair_cc``
     - pair_cc_n4, pair_cc_p8, pair_cc_n2x60 (bench pair); pair_cc_n2x20_ring2000,
       pair_cc_n2_l1005 (no bench)
     - drc, lvs, pex; row pair_offset
     - 7.5e-5 mV (0.5 mV), pair_cc_n4 at 0.70 V at ff_hot_slowpassives; stretch pair_sigma
       1.87 mV at tt (no limit); the planted fault deleted_pair_dummy is caught
   * - Unit capacitor array, ``caparray.cap_array``
     - cap_array_2x8, cap_array_2x32, cap_array_2x4 (bench caparray)
     - drc, lvs, pex; row cap_ratio
     - 0% (1%) at every corner; the planted fault dropped_unit_cap is caught
   * - npn array, ``npnarray.npn_array``
     - npn_array_1x8, npn_array_4x32, npn_array_25x200 (bench npnarray)
     - drc, lvs, pex; row npn_dvbe
     - 3.7e-6% (1%), npn_array_25x200 at ff_cold; the planted faults broken_npn_ratio and
       lost_npn_unit_large_side are caught
   * - Matched resistor array, ``resarray.res_array``
     - res_array_2x4, res_array_bandgap (bench resarray); res_array_2row_w050,
       res_array_2row_w075, res_array_2x4_w1005, res_array_2row_w0555 (no bench)
     - drc, lvs, pex; the project's own row res_ratio
     - 0.090% (0.2%), R3 against R2A of res_array_bandgap at ff_cold
   * - Device row, ``row.device_row``; block wiring, ``route.Router``
     - no test cell of their own; drawn in the bandgap
     - drc, lvs, pex of ``signoff/bandgap.toml``
     - see the bandgap notes

The cells marked "no bench" are sizes that once drew wrong (the section on each primitive says
how) and are kept so that signoff runs drc, lvs and pex on them; no spec row measures them.

The calls
---------

Each call below is given with its defaults. Lengths are in um on the kit's 5 nm grid, ``cell`` is
the ``klayout.db.Cell`` drawn into, and a size the generator can't draw is refused with a
``ValueError`` that names the parameter before anything is drawn.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Call
     - Returns
   * - ``guard_ring.guard_ring(cell, inner, kind="p", width_um=None, net=None)``
     - the ring's outer box (``db.Box``, nm)
   * - ``mirror.mirror_cc(cell, device="nmos", w_um=2.0, l_um=1.0, fingers=2, ratio=1, units=4,
       rows=1, ring_width_um=None, outputs=1, diode=True, stack=1)``
     - the placement, rows of group tags, bottom row first
   * - ``pair.pair_cc(cell, device="nmos", w_um=2.5, l_um=1.0, fingers=1, halves=2,
       ring_width_um=None, stack=1)``
     - the placement, rows of ``A`` and ``B``, bottom row first
   * - ``caparray.cap_array(cell, w_um=9.1, l_um=9.1, units=8, groups=2)``
     - ``caparray.Array`` (pattern, MIM box of each unit, ports)
   * - ``npnarray.npn_array(cell, units=1, ratio=8, diode=True, ring_width_um=None)``
     - ``npnarray.Array`` (pattern, box of each unit, ports)
   * - ``resarray.res_array(cell, w_um=1.0, l_um=4.0, groups=(("A", 4, "series"), ("B", 4,
       "series")), rows=1, ring_width_um=None)``
     - ``resarray.Array`` (pattern, PolyRes body of each unit, ports)
   * - ``row.device_row(cell, kind, devices, ring_width_um=None)``
     - the Metal2 rails by net and the ring's outer box
   * - ``route.Router(cell)``
     - a router; see Device rows and block wiring

A ``width_um`` or ``ring_width_um`` of None gives the kit's smallest tap width, 0.78 um.

Guard ring
----------

``guard_ring.guard_ring(cell, inner, kind="p", width_um=None, net=None)`` draws a closed ring of tap around the box
``inner`` (database units of 1 nm). A ``p`` ring is P+ Activ in pSD on the substrate, labelled
VSS. An ``n`` ring is N+ Activ, and NWell covers the ring and everything inside it, so PMOS
devices inside share the well, labelled VDD. Contacts fill each side in as many rows as its width
takes, and Metal1 covers the whole ring. The port is a square pin of the ring's width mid-way along
its lower side, its edges on the kit's 5 nm grid whatever the width.

Every contact and via array of the library is filled by ``draw.cut_array``. An array with more
rows and more columns than the kit's large-array count (more than 4 by 4 for contacts, rule
Cnt.b1; more than 3 by 3 for Via1 to Via4, rules V1.b1 and Vn.b1) takes the large-array space
(0.20 um for contacts, 0.29 um for vias) in one direction, the one that keeps more cuts, as the
rules allow. A ring 1.66 um wide is the narrowest with five contact rows: its long sides keep five
rows at 0.18 um and space the columns 0.20 um apart. Before this, rings of 1.66 um and wider
failed Cnt.b1, and a ring width of an odd number of 5 nm steps (0.525 um) put the pin off grid.

The ring is drawn from plain shapes with the kit's rules and not from ptap1 and ntap1, because
the kit's ntap1 puts nBuLay under itself.

Shapes on the grid
~~~~~~~~~~~~~~~~~~

A shape that is centred on another, such as a via on a gate bar, a pin on a rail or a stub on a
resistor head, is placed through ``draw.span(low, high, width)``. It puts the width about the
middle of low and high and rounds its lower end down onto the 5 nm grid, so both ends are on the
grid even when the span below or the width is an odd number of grid steps. ``draw.middle``,
``draw.centre``, ``draw.centred`` and ``draw.centred_in`` are built on it, and no generator takes
the centre of a box itself. Before this, a gate of 1.005 um put the pair's gate tabs and vias off
grid, a rail of an odd length did the same to the mirror's pin, and a resistor of 1.005 or
0.555 um width did it to every stub, via and port pad of the array. Shapes whose span and width are
even numbers of grid steps are drawn where they were, so every earlier test cell and the bandgap
keep their shapes (an XOR of every layer against commit c163c81's drawing); only the text of the
ring's pin moved onto the grid at odd ring widths.

=========  ===============================================  ==========
Parameter  Meaning                                          Range
=========  ===============================================  ==========
kind       ``p`` (substrate, VSS) or ``n`` (NWell, VDD)
width_um   ring width                                       0.52 um and up, on the 5 nm grid; default 0.78 um
=========  ===============================================  ==========

It returns the ring's outer box (``db.Box``). ``net`` (default VSS for ``p``, VDD for ``n``) names
the port.

Common-centroid mirror
----------------------

``mirror.mirror_cc(cell, device="nmos", w_um=2.0, l_um=1.0, fingers=2, ratio=1, units=4, rows=1,
ring_width_um=None, outputs=1, diode=True, stack=1)`` places ``units`` reference devices (A) and ``outputs`` groups of ``ratio * units``
output devices each (B, then C, E, F and on, since D marks a dummy), each one sg13_lv PCell of
``w_um`` over all its ``fingers`` by ``l_um``. ``outputs`` defaults to 1 and ``diode`` to True. In
one row the order is mirrored about the centre, so any group with an odd count must sit in the
middle, and at most one group may be odd. In two rows the second row is the first one reversed
(point symmetry), so every group needs an even count.

With ``ratio = 1`` the groups are equal and share their places unit by unit. The reference is
spread against all output units as evenly as the counts allow, and the output places are then
dealt to the output groups in turn. For example 1:1 with four units a side gives
``B A B A A B A B`` in one row, and two rows of eight give ``A B A B A B A B`` over ``B A B A B A B
A``. Three groups of two units in two rows give ``B C A`` over ``A C B``, so REF and OUT1 are
mirror images of each other about the array's vertical axis and OUT2 takes the centre column.
Where two of the groups must match best, we give them REF and OUT1.

Above 1:1 the reference is the smallest group, and it takes the places nearest the centre, as the
smallest group of the resistor array does. The output groups take the places after it in turn,
from the centre outwards. The reference units are then never at a row end beside the dummies,
where a unit sees other surroundings than its neighbours. mirror_cc_n2x8 (1:4, two rows) is drawn
as follows, D being the dummies::

    D  B  B  A  B  B  D
    D  B  B  A  B  B  D

and 1:4 with two units in one row gives ``B B B B A A B B B B``. Before this, both drew the
reference at the row ends (``B B B B A`` over ``A B B B B``, and ``A B B B B B B B B A``).

.. figure:: figures/mirror_cc_n2x8.png
   :width: 100%

   mirror_cc_n2x8 as built by ``make layout`` at commit 1a9fb70 (``doc/figures/layout_png.py``).
   The REF rail reaches the two reference units in the middle column, and the Metal3 columns
   join the rails of the two rows (REF at the left dummy, S in the middle, OUT at the right dummy).

Each row ends in a dummy whose gate, source and drain sit on one Metal1 plate tied to the ring.
Source and drain strips rise on Metal1 to Metal2 rails (S, REF, then OUT or OUT1 to OUTn), and the
gate bars of all active units lie on one Metal1 band, shared by both rows. Metal3 columns join the
rails of the two rows. REF sits next to the left dummy, S at the centre and the outputs are spread
over the gaps left, the last one next to the right dummy. With ``diode = True`` the REF column
also drops onto the gate band, which makes the reference a diode. With ``diode = False`` the band
is labelled G and REF is just the drain of the first group, which is the form of the bandgap's M1,
M2 and M3, whose gates an op-amp drives. A guard ring of the kind that the device needs encloses
the whole.

The kit's PCell draws no finger longer or wider than 10 um, so a longer unit is drawn as a series
chain of fingers. With ``stack`` s, strip k of a unit goes to the source rail where k is a multiple
of 2s, to the drain rail where k is s more than such a multiple, and every other strip is a chain's
inner node with no wire; a short finger's inner strip is lengthened on Metal1 to the kit's minimum
area (``mos.pad_inner_strip``, shared with the device rows). A unit is then fingers / s chains in parallel, each of s devices of
w_um / fingers by l_um in series. For example ``w_um = 40``, ``l_um = 10``, ``fingers = 4`` and
``stack = 2`` give two chains of two 10/10 um fingers, which act as one 20/20 um device. LVS merges
parallel devices but never series ones, so the schematic must hold exactly these chains. Dummies
keep every strip on the ring. The rule is ``mos.strip_net(index, stack, source, drain)``, which
returns the net of a strip or None, and ``mos.check_stack(stack, fingers)`` makes the refusals
listed below.

=============  ==========================================  ================================
Parameter      Meaning                                     Range
=============  ==========================================  ================================
device         ``nmos`` or ``pmos`` (sg13_lv)
w_um, l_um     unit width over all fingers, and length     the kit's W and L limits per finger, 5 nm grid
fingers        fingers of a unit                           1 to the kit's maximum
ratio          output units per reference unit             1 and up
units          reference units                             1 and up
rows           rows of units                               1 or 2
outputs        equal output groups                         1 to 8
diode          reference drain tied to the gates           True or False
stack          fingers in series in each chain             1 and up, dividing fingers; default 1
ring_width_um  guard ring width                            as for the guard ring
=============  ==========================================  ================================

It returns the placement: rows of group tags (``A`` the reference, ``B``, ``C`` and on the outputs),
bottom row first, dummies left out, for example ``[["B", "A", "B", "A", "A", "B", "A", "B"]]`` for
the defaults.

=============  ==================================================================
Port           Function
=============  ==================================================================
REF            reference drain, and all gates with ``diode = True``
OUT            output drain, with ``outputs = 1``
OUT1 to OUTn   drains of the output groups, with ``outputs`` of 2 or more
G              all gates, on the Metal1 gate band, only with ``diode = False``
S              common source
VSS            ring and substrate (nmos); VDD for pmos, ring and NWell
=============  ==================================================================

The generator refuses a W or L under the kit's minimum or above its maximum, sizes off the
5 nm grid, a finger width under 0.3 um that is no multiple of 10 nm (the PCell then draws no
contacts), a ratio or unit count under one, ``outputs`` that is not an integer from 1 to 8, a
``diode`` that is not True or False, a ``stack`` that is not an integer of at least 1 or does not
divide ``fingers``, and counts that cannot share one centre. Each
``ValueError`` names the parameter. A row also needs a gap between units for every column,
``outputs + 2`` of them, and the generator refuses a row with fewer. Every count that shares one
centre leaves enough gaps, so this refusal guards the column placement and is tested on its own.
Three groups of two units in two rows use all four gaps of a row.

Cross-coupled pair
------------------

``pair.pair_cc(cell, device="nmos", w_um=2.5, l_um=1.0, fingers=1, halves=2, ring_width_um=None,
stack=1)`` draws a matched pair, such as the input pair of an op-amp: two sg13_lv devices A and B
with a common source, laid out as a cross-coupled quad. It is not a latch, since the devices'
gates and drains are not cross-connected. Each device is split into ``halves`` units of one PCell,
and ``w_um`` is the width of one unit over all its ``fingers``, so a device is ``halves * w_um``
wide. The units are placed in two rows. Row 0 is ``A B B A`` repeated and cut
to ``halves`` units, and row 1 is row 0 with A and B exchanged. For example ``halves = 2`` gives
``A B`` over ``B A`` and ``halves = 4`` gives ``A B B A`` over ``B A A B``. Every column then
holds one unit of each device, so the two share their centroid, both row ends and every moment of
a gradient along the rows. Each row ends in a dummy whose gate, source and drain sit on one
Metal1 plate tied to the ring, and a guard ring of the kind that the device needs encloses the
whole.

Row 0 has its gate bars down and row 1 is flipped under it with its gate bars up. The channel
between them holds four Metal2 gate rails, GA, GB, GA and GB from row 0 down, and every gate bar
drops on a Metal1 tab to a rail of its own net. Source and drain strips run on Metal1 to three
Metal2 rails on the outer side of each row, in the order S, DA, DB away from row 0 and S, DB, DA
away from row 1. A unit of A in row 0 is thus wired exactly like a unit of B in row 1, and since
each row holds as many A as B units, both devices get the same length of wire on every layer.
Every rail spans the whole array. Metal3 columns join the rails of the two rows (DA next to the
left dummy, S at the centre, DB next to the right dummy), and Metal1 joiners under the DA and DB
columns join the two GA rails and the two GB rails. With ``stack`` above 1 each unit is drawn as
series chains of fingers, wired as in the mirror.

=============  ==========================================  ================================
Parameter      Meaning                                     Range
=============  ==========================================  ================================
device         ``nmos`` or ``pmos`` (sg13_lv)
w_um, l_um     width of one unit over all its fingers,     the kit's W and L limits per finger, 5 nm grid
               and length
fingers        fingers of a unit                           1 to the kit's maximum
halves         units of each device                        even, 2 and up
stack          fingers in series in each chain             1 and up, dividing fingers; default 1
ring_width_um  guard ring width                            as for the guard ring
=============  ==========================================  ================================

It returns the placement: rows of ``A`` and ``B``, bottom row first, dummies left out, for example
``[["A", "B", "B", "A"], ["B", "A", "A", "B"]]`` for ``halves = 4``.

=====  ===============================================
Port   Function
=====  ===============================================
GA     gate of A
GB     gate of B
DA     drain of A
DB     drain of B
S      common source
VSS    ring and substrate (nmos); VDD for pmos, ring and NWell
=====  ===============================================

The generator refuses an odd ``halves`` or one under 2, a device other than nmos or pmos, W and
L outside the kit's limits or off the 5 nm grid, a finger width under 0.3 um that is no multiple
of 10 nm, fingers outside 1 to 100, a ring narrower than 0.52 um and a ``stack`` as for the mirror.
Each ``ValueError`` names the parameter and its range.

Unit capacitor array
--------------------

``caparray.cap_array(cell, w_um=9.1, l_um=9.1, units=8, groups=2)`` places ``groups`` groups of ``units``
equal cap_cmim units, each one SG13_dev cmim PCell of ``w_um`` by ``l_um``, in a grid with a
ring of dummy units around it. The grid is as near square as the unit count allows. Every unit is
paired with its image through the centre of the grid and each pair goes to one group, so every
group's centroid lies exactly on the centre. The pairs are dealt diagonally, or in turn where the
diagonal would give unequal groups, which gives a checkerboard for two groups (``cap_array_2x8`` is ``A B A B`` over ``B A B A``, four rows).

The top plates are wired on TopMetal2. Each row of active units carries one lane per group,
spread evenly over the row pitch, and every unit drops two TopVia2 cuts (one on units narrower
than 3.86 um) onto the lane of its own group. The lanes of a group meet on a TopMetal1 spine
beside the array, the even groups on the left and the odd ones on the right. Every lane has the
same length and runs over every unit of its row, so each group gets the same wire length, the same
via count and the same crossings of the other groups' plates. The dummy rows carry the same
lanes on VSS, so that the outermost lanes see a neighbour at the lane step like every other
lane. Where the row pitch needs it, the top plates are drawn taller than the MIM, so that every
lane can land its vias on every unit (``cap_array_2x32``).

The bottom plates lie on one Metal5 plate, which is the VSS port. Each dummy's top plate is tied
to it by a TopMetal1 tab and two TopVia1 cuts outside the array, so the dummies are shorted
devices that LVS drops.

=====  ===============================================
Port   Function
=====  ===============================================
A, B   top plates of the first and second group (C, D and on for more groups), TopMetal1
VSS    every bottom plate and every dummy, Metal5
=====  ===============================================

It returns a ``caparray.Array``: ``pattern``, rows of group indices (0 for A), bottom row first,
dummies left out; ``units``, the MIM box of every active unit by (row, column); ``ports``, the
labelled box of every port by name.

A unit must hold at least 10 fF (1.5 fF/um2 and 0.04 fF/um from the kit's PCell tech file), and
a group at most 50 units, so that one unit lost from a group moves it by more than the 1% that
LVS allows. The generator refuses a side under the kit's cmim minimum of 1.14 um, a unit above
the 5625 um2 of rule MIM.g, a unit under 10 fF, an odd unit count (equal groups of an odd count
can't share one centre), fewer than 2 or more than 50 units a group, and fewer than 2 or more
than 8 groups.

Top-plate parasitics
~~~~~~~~~~~~~~~~~~~~

Magic's extraction of cap_array_2x8 (commit 081e4f3) gives each group 28.6 fF to VSS and 2.0 fF
to the substrate, and 50.6 fF between the two groups, against 1005.4 fF of MIM. The bench holds
the idle group at AC ground, so it reads 1086.5 fF for each. In the SC resistor of the block the
coupling between the groups counts twice, because the idle capacitor swings the other way, so the
charge drawn in each phase is that of about 1137 fF. The unit size is set after extraction, as the
block notes require. Magic's coefficients put most of the coupling in the side walls of
neighbouring lanes of the two groups and in the lanes that cross the other group's plates.

The groups match only for two groups. With three or more, the spines of one side lie at
different distances from the dummy ties, and a three-group array of 8 units of 6 by 4 um, drawn
and extracted once outside CI, showed 90.1, 91.4 and 93.9 fF of wiring on its three groups,
about 1% of each group. No test cell has more than two groups.

npn array
---------

``npnarray.npn_array(cell, units=1, ratio=8, diode=True, ring_width_um=None)`` places npn13G2 units of one
emitter each (the SG13_dev PCell at ``Nx = 1``) on a square grid: ``units`` units of side 1 in a
centred square block and ``ratio * units`` units of side 2 around them. The grid is the smallest
square that holds both sides with the block centred, so 1:8 takes 3 by 3, 4:32 takes 6 by 6 and
16:128 takes 12 by 12. Side 2 takes the cells nearest the centre in pairs that are point-symmetric
about it, and dummy units fill whatever is left (1:2 gives ``D 2 D`` over ``D 1 D`` over
``D 2 D``). Both sides therefore share one centroid. Every unit has the same orientation, so the
emitter windows sit at the same place in every cell.

The units touch. The PCell draws a p+ ring round every unit without contacts, and the generator
joins these rings with Activ into one mesh, contacts it along every band and covers it with
Metal1. Every unit is thus closed in by a substrate tie on all four sides, which keeps every N+
area of the array within a few um of a tie however large the grid, and the mesh is bridged on
Metal1 to the guard ring round the whole.

Every row of units carries one Metal3 lane per net across the whole grid (C1, C2, E1, E2, and B1,
B2 when the bases are brought out). The emitter lanes run over the emitter's Metal2 pad and take a
Via2 there, and the collector lanes run above the collector bar and take a Metal2 stub from it.
Every unit of a side has the same stubs. With ``diode = True`` (the default, and the bandgap's
use) a Metal1 strap at the right of each unit ties the base bar to the collector bar. The lanes
of a net meet a Metal2 spine at both sides of the grid, and the spines carry the port labels.
Dummies have collector, base and emitter tied to the mesh on Metal1, so LVS drops them as
shorted devices.

=====  =====================================================================
Port   Function
=====  =====================================================================
C1     collector of side 1, and its base with ``diode = True``
E1     emitter of side 1
C2     collector of side 2, and its base with ``diode = True``
E2     emitter of side 2
B1     base of side 1, only with ``diode = False``
B2     base of side 2, only with ``diode = False``
VSS    guard ring, substrate mesh, every substrate terminal and every dummy
=====  =====================================================================

It returns an ``npnarray.Array``: ``pattern``, rows of ``1``, ``2`` and ``D`` (dummy), bottom row
first; ``units``, the PCell's pSD outline of every unit by (row, column); ``ports``, the labelled box
of every port by net.

The generator refuses ``units`` or ``ratio`` under one or not an integer, a ``units`` that is not
a square number (side 1 could not fill a centred block), an odd ``ratio * units`` (side 2 could
not be point-symmetric) and sizes that need a grid of more than 16 by 16. Each ``ValueError``
names the parameter.

Magic's extraction gives the npn13G2 wiring no resistance. By hand, the longest emitter path of
npn_array_4x32 is about 25 um of 0.5 um Metal3 at 88 mohm/sq to each spine, under 5 ohm, which at
1 uA moves delta Vbe by under 5 uV (0.01%).

Matched resistor array
----------------------

``resarray.res_array(cell, w_um=1.0, l_um=4.0, groups=(("A", 4, "series"), ("B", 4, "series")),
rows=1, ring_width_um=None)`` draws rppd units of one
size side by side, each one kit PCell of ``w_um`` by ``l_um``. ``groups`` lists the groups as
``(name, units, join)``, where ``join`` is ``series`` or ``parallel``. The units are placed in
point-symmetric pairs. In one row a unit pairs with its mirror about the row's middle, and an odd
group takes the middle itself, so at most one group may be odd. In two rows the upper row is the
lower one turned by 180 degrees, so every group needs an even count. A dummy closes each row end.

The pairs nearest the centre go to the group with the fewest units, and groups of one size take
turns pair by pair. Every group thus shares the array's centroid, and a small group stays
together, which keeps its links short. We first spread R1 of the bandgap evenly over the array,
and its links alone came to about half a percent of its value. For example two groups of four give
``B A B A A B A B`` in one row, and the bandgap's array has R1 in the middle of both rows, R3 on
either side of it and R2A and R2B alternating in the outer parts.

Every row has a zone of Metal2 tracks below its units and one above, one track per group. Each unit
rises on a Metal1 stub from each head to its group's track on that side, with a via there. A series
chain links its units in order along the tracks, changing from one side to the other at every
unit. In two rows the upper row faces the lower one with its upper zone, the chain's first side is
chosen so that its link between the rows falls in that shared zone, and the link crosses on a short
Metal3 jog. The jog stands half a pitch right of the group's last unit in both rows, clear of the
group's other links. It passes the facing tracks of every other group, so it moves on by whole
pitches until its Metal3 keeps the kit's Metal3 space (0.21 um) from every port's Metal3 pad, every
other jog and the parallel groups' columns. Before this, a jog at unit widths of 0.5 to 0.9 um met
a parallel group's port pad half a pitch away: at 0.5 um it touched it (LVS: A shorted to B_2), at
0.55 to 0.9 um it stood under the Metal3 space. A parallel group has all lower heads on one track and all upper heads on the other, and
in two rows Metal3 columns outside the array join the tracks of both rows. The ports sit on Metal4
straight over the end units' vias, so a block can reach them from above wherever the group lies.
Dummies have both heads on Metal1 out to a substrate guard ring.

The pitch is the larger of the poly head width plus the GatPoly space and the Metal1 head width plus
the Metal1 space, read from the PCell and the kit's rules (1.18 um for 1 um wide units).

=============  =============================================  ===============================
Parameter      Meaning                                        Range
=============  =============================================  ===============================
w_um, l_um     unit width and length                          0.5 um and up (the kit's rppd minimum), on the 5 nm grid
groups         two or more, each ``(name, units, join)``      units 1 and up, names distinct and not a supply
rows           rows of units                                  1 or 2
ring_width_um  guard ring width                               as for the guard ring
=============  =============================================  ===============================

=======  =====================================================================
Port     Function
=======  =====================================================================
NAME_1   first end of group NAME (the start of a series chain), on Metal4
NAME_2   second end of group NAME, on Metal4
VSS      guard ring, substrate terminal of every unit and both heads of every dummy
=======  =====================================================================

It returns a ``resarray.Array``: ``pattern``, rows of group names, bottom row first, dummies left
out; ``units``, the PolyRes body of every unit by (row, column); ``ports``, the labelled box of every
port by name, the ring's outer box as VSS.

The generator refuses a width or length under the kit's minimum or off the grid, fewer than two
groups, a unit count under one, an unknown join, repeated names, two odd groups in one row and
any odd group in two rows. Each ``ValueError`` names the parameter.

res_array_2row_w050 and res_array_2row_w075 hold a parallel group each, in two rows. Before them
the parallel join was run once with ``signoff run --only drc,lvs`` on a probe configuration outside
CI (commit c550a49): A 3 in series with B 4 in parallel in one row, and A 2 in parallel, B 4 in
series and C 6 in parallel in two rows, both passed.

The own common-centroid check does not judge the resistor arrays, because it has no resistor among
its device kinds. The dummies check reads the rppd units and holds a dummy at both ends of every
row.

Device rows and block wiring
----------------------------

``row.device_row(cell, kind, devices, ring_width_um=None)`` places single devices of one kind (``nmos`` or
``pmos``) side by side in one guard ring, for the parts of a block that need no matching. Each ``row.Device``
gives a name, ``w_um`` (all fingers), ``l_um`` (a finger), ``fingers``, its drain, gate and source nets, and
``stack`` as in the mirror. Source and drain strips rise on Metal1 to Metal2 rails above the row and gate tabs
fall to Metal2 rails below it. A rail spans its own taps, at least 6 um, so that nets of one row don't run
side by side for its whole length. It returns the rails by net and the ring's outer box. A device list that
is empty, a repeated name, a stack that does not divide the fingers or a size the PCell refuses fails with a
``ValueError``.

``route.Router`` wires a block whose primitives are placed as instances. Each net gets a Metal5 trunk at a
height the block chooses; every pin (a labelled piece of metal of a primitive, or a rail) rises on a via stack
to Metal4 and runs straight to its trunk, or takes a Metal5 dogleg first. Landings are searched along the
pin's metal, nearest the trunk first, and each is kept 0.3 um from every shape of another net, free of
notches within its own net, and off any tall, narrow pin of another net (an npn array's spine). A run is as
wide as its trunk, and a wide trunk's run narrows to 0.38 um only where no wide one fits. A pin with no
such landing raises ``RouteError``. The bandgap is the only block wired this way so far.

Test cells
----------

=====================  ======  ==========================================  =====  ====
Cell                   Device  Unit (W/L, fingers)                         Ratio  Rows
=====================  ======  ==========================================  =====  ====
guard_ring_p           nmos    1/0.5 um, 1, inside a p ring
guard_ring_n           pmos    1/0.5 um, 1, inside an n ring
guard_ring_p_w166      nmos    1/0.5 um, 1, in a p ring 1.66 um wide
guard_ring_n_w0525     pmos    1/0.5 um, 1, in an n ring 0.525 um wide
mirror_cc_n4           nmos    2/1 um, 2, four units a side                1:1    1
mirror_cc_n4_ring1235  nmos    as mirror_cc_n4, inside a ring 1.235 um     1:1    1
mirror_cc_n4_l1005     nmos    2/1.005 um, 2, four units a side            1:1    1
mirror_cc_n2x8         nmos    1/0.5 um, 1, two against eight              1:4    2
mirror_cc_p8           pmos    3/2 um, 2, eight units a side               1:1    2
mirror_cc_n2x6         nmos    0.32/0.13 um, 2, two against six            1:3    2
mirror_cc_p1x2         pmos    0.15/0.13 um, 1, one against two            1:2    1
mirror_cc_p2x2x2       pmos    40/10 um, 4, stack 2, three groups of two   1:1:1  2
=====================  ======  ==========================================  =====  ====

======================  ======  =====================  ==============  ==========  ==========
Cell                    Device  Unit (W/L, fingers)    Units a device  Device W/L  Area (um2)
======================  ======  =====================  ==============  ==========  ==========
pair_cc_n4              nmos    2.5/1 um, 1            4               10/1 um     298
pair_cc_p8              pmos    2/0.5 um, 2            8               16/0.5 um   454
pair_cc_n2x60           nmos    36/10 um, 6, stack 6   2               12/60 um    6111
pair_cc_n2x20_ring2000  nmos    10/1 um, 20            2               20/1 um     1835
pair_cc_n2_l1005        nmos    2.5/1.005 um, 1        2               5/1.005 um  215
======================  ======  =====================  ==============  ==========  ==========

pair_cc_n2x20_ring2000 sits in a ring 2 um wide, whose sides take five contact rows.

pair_cc_n4 has a W/L of 10 a device. pair_cc_n2x60 is the input pair of the bandgap op-amp A1 at
its 12/60 um (XMA1 and XMA2 of the bandgap schematic). Each unit is one chain of six 6/10 um
fingers, a 6/60 um device, and each device has two units, so the pattern is ``A B`` over ``B A``.

==============  ==============  ============  ====================  =========
Cell            Unit (um)       Unit (fF)     Groups and units      Area (um2)
==============  ==============  ============  ====================  =========
cap_array_2x8   9.1 by 9.1      125.7         2 of 8, 20 dummies    5275
cap_array_2x32  5 by 5          38.3          2 of 32, 36 dummies   6903
cap_array_2x4   1.14 by 6       10.8          2 of 4, 16 dummies    1319
==============  ==============  ============  ====================  =========

================  ==================  ============  ========  ==========
Cell              Sides (units)       Grid          Dummies   Area (um2)
================  ==================  ============  ========  ==========
npn_array_1x8     1 and 8             3 by 3        0         801
npn_array_4x32    4 and 32            6 by 6        0         2417
npn_array_25x200  25 and 200          15 by 15      0         12408
================  ==================  ============  ========  ==========

The npn arrays are diode-connected, as in the bandgap core. npn_array_4x32 is the 4:32 core of
DR6, and npn_array_25x200 is Q1 and Q2 of the bandgap schematic, whose 15 by 15 grid holds no
dummy. A 16:128 array drawn from the generator and checked once with
``signoff run --only drc,lvs,pex`` on a probe configuration outside CI (commit d2a069f) passed
all three at 8220 um2, the guard ring included. The schematics of the npn arrays are typed out by
``cells/npn_array.py``.

====================  ===============  ==================================  ====  ==========
Cell                  Unit (um)        Groups (units, join)                Rows  Area (um2)
====================  ===============  ==================================  ====  ==========
res_array_2x4         1 by 3.865       A 4 and B 4, series                 1     181
res_array_bandgap     1 by 3.865       R1 48, R2A 402, R2B 402, R3 232,    2     16966
                                       series
res_array_2row_w050   0.5 by 0.5       A 2 series, B 2 parallel            2     180
res_array_2row_w075   0.75 by 2        A 2 series, B 4 parallel            2     253
res_array_2x4_w1005   1.005 by 4       A 4 and B 4, series                 1     183
res_array_2row_w0555  0.555 by 4       A 2 and B 2, series                 2     138
====================  ===============  ==================================  ====  ==========

res_array_2row_w050 is the kit's smallest rppd and res_array_2row_w075 a narrow unit; in both the
series chain of A crosses between the rows past B's port, where its jog once met the port's pad.

res_array_bandgap holds R1, R2A, R2B and R3 of the bandgap schematic. The bandgap was first sized
with 1 by 8 um units and R2 of 201 units, which no point-symmetric array can centre beside another
odd group, so its resistors now use two 1 by 3.865 um units for every 8 um one. With the heads,
two such units come to the resistance of one 8 um unit (2137.8 against 2137.6 ohm by the model's
formula), so the branch currents stay where they were. The array is 645.8 by 26.2 um inside its
ring. The schematics of the resistor arrays are typed out by ``cells/res_array.py``.

cap_array_2x4 uses the kit's narrowest MIM at just over the 10 fF floor, where the top plates
are drawn wider than the MIM to land the vias.

cap_array_2x8 is Ca and Cb of the block, 1 pF each. The schematics of the capacitor arrays are
typed out by ``cells/cap_array.py``.

mirror_cc_p2x2x2 is the bandgap's M1, M2 and M3 with ``diode = False``, ports REF, OUT1, OUT2, G,
S and VDD. Each unit is the schematic's 20/20 um source, drawn as two chains of two 10/10 um
fingers, and the cell takes 6555 um2 (signoff's area figure, commit 7a61860). The gate band's G
port lets the bench tie the gates to REF from outside.

mirror_cc_n2x6 and mirror_cc_p1x2 use the kit's minimum length, fingers under 0.3 um and the
narrowest ring (0.52 um). Under 0.3 um the PCell's source and drain strips overhang Activ, and
the gate bar is placed to keep Metal1 space from them.

A ring with nothing inside is refused by signoff's LVS (the schematic holds no device), so each
guard ring test cell holds one transistor with its ports D, G and S on its Metal1.
guard_ring_p_w166 is the narrowest ring with five contact rows, and guard_ring_n_w0525 and
mirror_cc_n4_ring1235 have ring widths of an odd number of 5 nm steps.

mirror_cc_n4_l1005, pair_cc_n2_l1005, res_array_2x4_w1005 and res_array_2row_w0555 are the calls
of a probe of the library at commit c163c81 that drew off the 5 nm grid (drc Offgrid on pins,
vias and metal, and on Activ and pSD for the two-row array), each one step of 5 nm from a size
that passed. They pass drc, lvs and pex since every centred shape goes through ``draw.span``.

Sizes probed outside CI
~~~~~~~~~~~~~~~~~~~~~~~

Before the mends above, 24 sizes inside the documented bounds were run once with ``signoff run
--only drc,lvs`` on a probe configuration, as recorded in the issue "Generator faults at sizes no
test cell had", and three failed: rings of 1.66 um and wider (Cnt.b1),
ring widths of an odd number of 5 nm steps (metal1_pin_Offgrid), and two-row resistor arrays whose
series jog passes a parallel group's port at unit widths of 0.5 to 0.9 um. Each is now a test cell
above. After the mends, at commit eb468ae, 29 more sizes were drawn and run the same way, and all
29 passed drc and lvs:

- a ring round one device: p at 0.525, 1.66, 1.995, 2.5 and 3.005 um, n at 0.535, 1.235, 1.66,
  2.0 and 2.505 um;
- pair_cc with 20 fingers of 0.5 um a unit, an NMOS pair in a ring of 3.005 um and a PMOS pair in
  a ring of 1.665 um;
- two-row resistor arrays of 1 um long units, A 2 in series with B 2 or B 4 in parallel, at unit
  widths of 0.55, 0.6, 0.65, 0.7, 0.8, 0.85 and 0.9 um;
- 0.5 by 0.5 um units: A 2 in parallel with B 4 and C 4 in series, and A 4 in series with B 2 in
  parallel, in two rows; A 2 in series with B 2 in parallel in one row.

The probe's configuration and drawing script are not part of the project, and neither pex nor a
bench was run on these sizes. The pytest cases in ``tests/test_drawn.py`` and
``tests/test_resarray.py`` hold the properties behind the three faults without signoff: every
edge of every test cell on the 5 nm grid, no contact or via array over the large-array count at
the small space, the ring's pin on grid at odd widths, and in two-row resistor arrays at unit
widths from 0.5 to 1 um every group's nodes apart and the Metal3 of jogs and ports at least
0.21 um apart.

Mirror figures
--------------

The mirror bench holds each output drain at its reference drain voltage and prints
``ratio_err_pct`` for every output of every mirror and the signed ``ratio_pct`` for mirror_cc_p8
alone, because a mismatch statistic takes one value a run. mirror_cc_p2x2x2 is fed 5 uA out of
REF with G tied to REF at the bench, so the reference is a diode from outside, and both outputs
are held at REF's voltage. The mirrors are extracted with wire resistance
(``parasitics = "rc"``), so the source rails show.

Figures from ``signoff run signoff/prims.toml -j 3`` on the extracted layouts, commit 7a61860, with
mirror_cc_p2x2x2 drawn as chains, and for mirror_cc_n2x8 and mirror_cc_n2x6 from ``signoff run
signoff/prims.toml`` at commit 1a9fb70, where their reference moved to the centre. The other rows
read the same at both commits, since their layouts did not change:

=======================  ========  =======  ========  =====================  =====================
Cell                     tt        ss_hot   ff_cold   ss_cold_fastpassives   ff_hot_slowpassives
=======================  ========  =======  ========  =====================  =====================
mirror_cc_n4             0.0086    0.0067   0.0106    0.0102                 0.0070
mirror_cc_n2x8           0.0116    0.0099   0.0131    0.0122                 0.0109
mirror_cc_n2x6           0.0028    0.0026   0.0030    0.0027                 0.0029
mirror_cc_p1x2           0.0007    0.0006   0.0008    0.0008                 0.0006
mirror_cc_p8             0.0007    0.0003   0.0009    0.0003                 0.0019
mirror_cc_p2x2x2 OUT1    0.0701    0.0273   0.0984    0.0028                 0.2609
mirror_cc_p2x2x2 OUT2    0.0804    0.0360   0.1102    0.0145                 0.2698
=======================  ========  =======  ========  =====================  =====================

All are ``ratio_err_pct`` in %, against the specification's 0.5%. With the reference at the ends
(commit 7a61860) mirror_cc_n2x8 read 0.0000 to 0.0025% and mirror_cc_n2x6 0.0008 to 0.0015%. The
rise to about 0.012% and 0.003% comes from the extracted wiring, since the two schematics are
unchanged; which rail carries it has not been traced. The mismatch sigma of
mirror_cc_p8's ratio over 30 samples at tt is 0.55% (stretch row mirror_sigma, no limit), at
commit 7a61860 as before. Note that the seeds draw for every device in the deck, so this figure
can move when a mirror is added to the bench. The pytest ``test_mirror_bench_against_drawn_sizes``
runs the same bench on the schematics at tt and holds each current ratio within 1% of the ratio of
the schematic's W/L sums (1, 4, 3, 2 and 1, and 1 for each output of mirror_cc_p2x2x2). A series
chain counts there as its width over the sum of its lengths.

Both outputs of mirror_cc_p2x2x2 read low, and nearly all of it is gate current. On the schematic
(``signoff sim signoff/prims.toml mirror --schematic``, commit 7a61860) they read 0.103% low at tt
and 0.293% low at ff_hot_slowpassives. One ngspice run of the schematic at each of these corners
with a 0 V source in the G to REF tie read 5.16 nA and 14.7 nA through it from the six units of
400 um2 of gate each. That is 0.103% and 0.294% of 5 uA, so the reference drain carries that much
less than the 5 uA fed in. At 20/10 um (commit 028d690) the same tie carried 1.22 nA at tt, and
the extracted outputs read at most 0.051% off. The extracted cell reads less low than its
schematic (0.070% and 0.080% against 0.103% at tt), and that difference has not been traced. A
bandgap whose op-amp drives G does not put this current through REF.

Capacitor array figures
-----------------------

The caparray bench drives one group at a time with 1 V at 1 MHz, the other group held at AC
ground, and reads each group's capacitance from the imaginary part of its current. It prints
``cap_a_*_ff`` and ``cap_b_*_ff`` for each cell and ``ratio_err_pct``, the magnitude of the
ratio's error, once per cell.

Figures from ``signoff run signoff/prims.toml`` on the extracted layouts, commit 4a0ecf1:

==============  ================  ================  ================  ====================
Cell            tt (fF)           ss_hot (fF)       ff_cold (fF)      ratio_err_pct
==============  ================  ================  ================  ====================
cap_array_2x8   1086.5            1186.3            987.0             0 at all five corners
cap_array_2x32  1425.6            1546.1            1305.4            0 at all five corners
cap_array_2x4   65.0              69.1              60.9              0 at all five corners
==============  ================  ================  ================  ====================

The two groups come out equal to the ten digits printed, against the specification's 1%, because
the extracted wiring of the two groups is equal. The other two corners take the same cap
libraries as ss_hot and ff_cold. The pytest ``test_group_capacitance_against_drawn_area`` holds
each group's capacitance from the bench on the schematic at tt within 0.2% of the MIM area and
perimeter that the layout connects to that group's port, times the kit's 1.5 fF/um2 and
0.04 fF/um. ``test_bench_measures_each_group_on_its_own`` runs the bench on a stand-in with 8
and 6 units, so that a swapped group or sign shows.

The fault ``dropped_unit_cap`` leaves out the MIM of the first active unit (group A). The faults
check of the same run reported it caught by lvs (cap_array_2x32: group A at 775 um2 of MIM
against 800 um2 in the schematic).

Pair figures
------------

The pair bench feeds pair_cc_n4 and pair_cc_p8 from an ideal 10 uA tail into two 50 kohm loads,
and pair_cc_n2x60 from 1 uA, about the tail of the bandgap op-amp at tt (1.05 uA in one operating
point of the bandgap schematic), into two 500 kohm loads. It sweeps VGA - VGB from -30 to 30 mV
in 0.1 mV steps. The offset is the input where the drains balance, interpolated between the
steps. pair_cc_n4 and pair_cc_n2x60 are measured at 0.43 V and 0.70 V of common mode, the ends of
the bandgap op-amp's input range, and pair_cc_p8 at 0.3 V. The signed
``offset_signed_mv`` is printed for pair_cc_n4 at 0.70 V alone, because a mismatch statistic
takes one value a run. The pairs are extracted with wire resistance (``parasitics = "rc"``), so
that a source rail that favours one device shows.

Figures from ``signoff run signoff/prims.toml -j 3`` on the extracted layouts, commit 7a61860, in
uV, with the cells named without their ``pair_cc_`` prefix. pair_cc_n4 and pair_cc_p8 read as at
commit 4a0ecf1:

=====================  ============  ============  ==========  ===============  ===============
Corner                 n4, 0.43 V    n4, 0.70 V    p8          n2x60, 0.43 V    n2x60, 0.70 V
=====================  ============  ============  ==========  ===============  ===============
tt                     0.036         0.049         0.0010      0.010            0.015
ss_hot                 0.051         0.071         0.0009      0.016            0.024
ff_cold                0.027         0.036         0.0012      0.0067           0.0098
ss_cold_fastpassives   0.032         0.044         0.0012      0.0090           0.014
ff_hot_slowpassives    0.053         0.075         0.0009      0.016            0.025
=====================  ============  ============  ==========  ===============  ===============

All are ``offset_mv`` against the specification's 0.5 mV, which is why the bench entry lists it in
``as_printed``. The mismatch sigma of pair_cc_n4's offset over 30 samples at tt is 1.87 mV (stretch
row pair_sigma, no limit). The pytest ``test_planted_offset_is_read`` puts a source in series with
one gate of each pair on the schematic and holds the reading to +1 mV for gate A and -1 mV for gate
B, with every other pair's reading at zero, and ``test_balanced_schematics_read_zero`` holds the
schematic pairs at zero within the sweep step. Note that the ss_cold_fastpassives run at 0.43 V puts
pair_cc_n4's source near 77 mV, which only the ideal tail can hold.

npn array figures
-----------------

The npnarray bench feeds 1 uA into C1 and 1 uA into C2 of each array, emitters and substrate at
ground, and the same currents into an unwired reference pair of the same number of npn13G2
instances in the same deck. It prints ``dvbe_err_pct``, the magnitude of the error of the array's
delta Vbe against the reference pair's, once per cell, and the signed ``dvbe_signed_pct`` for
npn_array_4x32 alone, because a mismatch statistic takes one value a run. The reference units are
one line each, never a multiplier, so that each gets its own draw in the kit's mismatch model.

Figures from ``signoff run signoff/prims.toml`` on the extracted layouts, commit d2a069f (the
bench is now typed out by ``benches/npnarray.py`` and covers npn_array_25x200 as well; its figures
follow below):

=====================  ===================  ===================  =====================
Corner                 npn_array_1x8 (mV)   npn_array_4x32 (mV)  dvbe_err_pct (worst)
=====================  ===================  ===================  =====================
tt                     55.063               55.045               6.3e-8
ss_hot                 74.267               74.308               9.6e-9
ff_cold                42.289               42.276               3.0e-8
ss_cold_fastpassives   42.289               42.276               3.0e-8
ff_hot_slowpassives    74.267               74.308               9.6e-9
=====================  ===================  ===================  =====================

The error is in %, against the specification's 1%. The array and its reference pair agree to
the solver's precision, because the extraction carries the same devices and no wire resistance,
and the hand estimate above puts the Metal3 lanes at about 0.01%. The figure therefore catches a
lost, added or swapped unit and not the wiring. The two cold corners and the two hot ones read
alike because they take the same npn corner.

The pytest ``test_reference_pairs_against_hand_value`` runs the bench on the schematics and holds
both reference pairs within 1.5% of nf(T) kT/q ln 8, with nf = 1.018 and tnf = 1.5e-4/K read from
the kit's model card: 54.75 mV by hand against 55.06 mV at 27 C, and 73.70 mV against 74.26 mV
(npn_array_1x8's pair) at 125 C. The model sits 0.6% and 0.8% above the hand value, nearly all of
it from the reverse Early voltage of 5.3 V, because a copy of the model with that term removed
read 54.78 mV at 27 C. A factor of 2 or a swapped side (-200%) is far outside. Stand-ins in
``tests/cases`` with one unit of side 2 missing (6.42% against 6.42% by hand), with the sides
swapped, and with 493 ohm and 602 ohm in the emitter of side 1 (0.90% and 1.09%, either side of
the limit) are read back by the bench.

The fault ``broken_npn_ratio`` draws the corner unit of the grid, one of side 2, as a shorted
dummy with the schematics left at 1:8. The faults check of the same run reported it caught by
lvs (npn_array_1x8: 7 emitters of side 2 in the layout against 8 in the schematic; npn_array_4x32:
31 against 32).

npn_array_25x200 read 55.049 mV at tt, 74.764 mV at the hot corners and 42.279 mV at the cold
ones in the run of commit 09fccc0, with ``dvbe_err_pct`` at most 3.7e-6% (cold corners). The
fault ``lost_npn_unit_large_side`` draws the corner unit of npn_array_25x200, one of side 2, as a
shorted dummy with the schematic left at 25:200. LVS accepts it, since 199 against 200 units is
within its 1% size tolerance, and the npnarray bench moves by only about 0.24%. Its fault entry
therefore runs ``make check-centroid``, which read 343.65 nm against the 5 nm limit on a patched
copy (68.39 um from the corner to the centre over 199 units gives 343.7 nm by hand). The faults
check of that run reported all four faults caught.

Resistor array figures
----------------------

The resarray bench drives the same current into the first port of every group with the second
port and the substrate at ground (20 uA in res_array_2x4, 1 uA in res_array_bandgap, about the
bandgap's branch current). It prints ``ratio_err_pct``, the magnitude of the error of each group's
resistance against the first group's, scaled by the drawn unit counts: B against A, then R1, R2B
and R3 against R2A. The links and jogs are extracted with their resistance (``parasitics =
"rc"``), because they add to the groups.

Figures from ``signoff run signoff/prims.toml`` on the extracted layouts, commit 09fccc0, in %:

=====================  ===========  ==========  ===========  ==========
Corner                 B/A (2x4)    R1/R2A      R2B/R2A      R3/R2A
=====================  ===========  ==========  ===========  ==========
tt                     0.0656       0.0009      0.0541       0.0815
ss_hot                 0.0593       0.0009      0.0489       0.0736
ff_cold                0.0725       0.0010      0.0599       0.0901
ss_cold_fastpassives   0.0725       0.0010      0.0599       0.0901
ff_hot_slowpassives    0.0593       0.0009      0.0489       0.0736
=====================  ===========  ==========  ===========  ==========

All are against the project's own row ``res_ratio`` of 0.2%. On the schematics every ratio reads
under 1e-4%, so what is left is wiring. Each extracted unit carries about 21 ohm more than its
schematic model, head contacts and stubs included (R1 52.03 against 51.02 kohm at tt), and the groups differ by their links. An earlier
draw with the ports at the array's side put 0.19% to 0.21% on R1, from about 160 ohm of Metal2
between R1 in the middle and the ports, so the ports now sit over the end units on Metal4 and the
block reaches them from above.

The pytest ``test_group_resistances_against_the_drawn_squares`` adds up every unit of
res_array_bandgap from its drawn PolyRes body, as the kit's model writes it (260 ohm/sq over the
length and the width plus 6 nm, and 35 ohm um over the width at each head), and holds each group
within 1% of the bench on the schematics at tt. R1 comes to 51.31 kohm by hand, 48 units of
1068.9 ohm, against 51.02 kohm simulated (0.55% lower). A factor of 2, or R1 and R3 exchanged, is far outside.

