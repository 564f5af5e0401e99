Own layout checks
=================

The kit's DRC deck and signoff's LVS judge neither guard rings nor whether a matched array is
really common-centroid, and the specification asks for two of the kit's rules (LU.b and the
wide-metal spacings) to be measured by a script of our own as well. The checks in
``src/sukprim/checks/`` do this on the built GDS alone, with no knowledge of the generator that
drew it. Each is a KLayout Python module with a command line::

    python -m sukprim.checks.guard_ring build/gds/npn_array_1x8.gds [more.gds ...] [--cell NAME]

A check prints ``PASS`` or ``FAIL`` with the cell's name, then the worst value that it measured,
where it lies (in the cell's um) and the limit. It exits with 0 when every file passes, 1 on a
violation and 2 when a file can't be checked: a missing file, a file that is no readable layout,
a ``--cell`` that the file lacks, a file with several top cells and no ``--cell``, or a layer that
the check needs and the cell does not hold. A check that can't run never reads as a pass.

``make check`` runs all four on the built layouts and fails if any of them fails. CI runs it after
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
device inside NWell a ring of ntap (Activ under neither pSD nor nSD.block, inside NWell). For
each kind, the check looks for one merged tap polygon with an opening that holds every device of
that kind, the tightest if there are several. A ring with a slit of one grid step is no longer a
polygon with an opening, so it fails.

Along the ring, every point must lie within 1 um of a contact on it, which holds for a ring
contacted at the kit's pitch and fails where contacts are missing over about 2 um. The Metal1
under every one of the ring's contacts must be on the net of the supply label, VSS for a ptap
ring and VDD for an ntap ring, found through the metal stack from the labels on the text layers.

The npn arrays have a substrate mesh round every unit as well, but the mesh has one opening per
unit and so counts as no ring. The planted fault ``missing_guard_ring`` leaves the ring out of
the npn array, and its entry in ``signoff/prims.toml`` runs ``make check-guard-ring``, which must
fail and print ``no closed ptap ring``.
