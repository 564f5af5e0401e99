The term e of the scref reference current
=========================================

Each SC resistor of scref takes a charge of about Ca Vbg from X once a period and the hold capacitor Cx gives it up, so X carries a sawtooth and Iref = 2 Vbg Ca Fref (1 + e) is not exactly 2 Vbg Ca Fref. With s = 2 t_no Fref, the share of a period that the two non-overlap gaps of the clock take, the term is ::

    1 + e = 1 / (1 - Ca (1 - s)^2 / (2 (Ca + Cx)) + Ca s^2 / (2 Cx))

Ca is one group of 16 cap_cmim units, 6.27 um square, and Cx is 20 cap_cmim units, 25.8 um square. Both are MIM, so their ratio tracks the MIM corner. On the cell of commit 3c2d581, e is 2.0502% at tt and 27 C and moves by at most 0.0028 percentage points over the five corners and the temperature range. The design review (case DR3) asks for a move of less than 0.2 percentage points over the corners and temperature.

Bench and runs
--------------

The script ``benches/study/scref_e.py`` takes the 16 units of Ca and the 20 units of Cx from the netlist that ``cells/scref.py`` types out, checks their count, nodes and model, and puts each set unchanged into its own subcircuit. A small deck applies 0.6 V dc with 1 V of AC to each and reads the capacitance as -imag(i) / (2 pi f) at 1 MHz, on one ngspice thread. The kit lines come from ``runner.model_header``, with the five corners of the scref table and tt at 1.2 V and -40, 0, 85 and 125 C beside the tt corner at 27 C, typical models without mismatch. t_no and Fref are read from the ``.param`` line of the clock include of the benches, 3 ns and 10 MHz, so s = 0.06. The script prints e at each point and its move against tt at 27 C, and exits with 1 if the largest move reaches 0.2 points.

The run is ``python3 benches/study/scref_e.py`` with four ngspice processes at once, run folder ``build/study/scref_e/20261225-113140``, exit 0, in about 2 s. ``runner.checkout_commit`` gives 3c2d581 for the script, ``cells/scref.py`` and ``benches/clock.inc``.

Results
-------

====================  ==============  ==========  ==========  =======  =======  =============
Case                  Corner          Ca          Cx          Cx/Ca    e        Move (points)
====================  ==============  ==========  ==========  =======  =======  =============
tt                    tt, typ, 27 C   0.95956 pF  20.0518 pF  20.8968  2.0502%  +0.0000
ss_hot                ss, wcs, 125 C  1.05430 pF  22.0569 pF  20.9208  2.0479%  -0.0023
ff_cold               ff, bcs, -40 C  0.86501 pF  18.0506 pF  20.8676  2.0530%  +0.0028
ss_cold_fastpassives  ss, bcs, -40 C  0.86501 pF  18.0506 pF  20.8676  2.0530%  +0.0028
ff_hot_slowpassives   ff, wcs, 125 C  1.05430 pF  22.0569 pF  20.9208  2.0479%  -0.0023
tt_m40c               tt, typ, -40 C  0.95934 pF  20.0471 pF  20.8968  2.0502%  +0.0000
tt_0c                 tt, typ, 0 C    0.95947 pF  20.0498 pF  20.8968  2.0502%  +0.0000
tt_85c                tt, typ, 85 C   0.95977 pF  20.0561 pF  20.8968  2.0502%  +0.0000
tt_125c               tt, typ, 125 C  0.95992 pF  20.0592 pF  20.8968  2.0502%  +0.0000
====================  ==============  ==========  ==========  =======  =======  =============

The largest move is +0.0028 points, at ff_cold and at ss_cold_fastpassives, which share the fast passives. Only the passives' corner moves e. The kit scales the area term of cap_cmim by 0.9 or 1.1 with the corner but keeps its perimeter term, and the small Ca unit has the larger share of perimeter, 1.7% of its capacitance against 0.4% for a Cx unit. So Cx/Ca is 20.868 with fast passives and 20.921 with slow ones. Temperature changes both capacitors by the same factor, because they share one temperature coefficient, and moves e at tt by less than 1e-6 points from -40 to 125 C.

Without the gaps (s = 0) the formula gives e = Ca / (Ca + 2 Cx), 2.34% at tt. The gaps take 0.29 points of that away.

Not covered
-----------

e here holds the sawtooth alone. It does not include the switch charge or the parasitics of the switched plate, such as the drains of the switches on it and the wiring of the top plate. The study Settling of the scref SC-resistor switches finds 2.3 to 2.7% more charge from X than Ca Vbg in one X phase, which is of the same size as e and is not part of these figures. Ca and Cx were measured at 0.6 V only, not over the plate's swing from VSS to X. Ca and Cb were taken as equal, and mismatch was not drawn. The capacitances are those of the schematic, and the extracted Ca and Cx were not run. The sixth corner of the runner, ss_cold_slowpassives, was not run, and neither was a supply other than that of each corner.
