Settling of the scref SC-resistor switches
==========================================

Each SC resistor of scref is one group of 16 cap_cmim units, 6.27 um square, with their bottom plates on VSS. In its X phase the top plate is joined to X, which sits at Vbg, by ten sg13_lv_pmos fingers in an n-well on X. In the other phase one sg13_lv_nmos shorts the plate to VSS. The driver pulls the PMOS gate to VSS, so the switch has only X, about 0.6 V, of source-gate voltage at any supply. On the group as ``cells/scref.py`` types it out at commit 3c2d581, the plate settles to within 0.1% of X in every X phase of every case run. The slowest case, ss with fast passives at -40 C, settles in just under half of the phase at either supply end, and tt settles well within the shorter phase of a 20 MHz clock. Each X phase draws 2.3 to 2.7% more charge from X than Ca Vbg. When the PMOS turns off, it leaves about 1.4% of Ca Vbg on the plate, and that charge grows with temperature.

Bench and runs
--------------

The script ``benches/study/scref_settling.py`` takes the lines of Cb, its ten PMOS fingers SB, its ground switch GB and the four inverters I1 to I4 from the netlist that ``cells/scref.py`` types out. It refuses the netlist if a count differs from the cell's constants or if a switch is not wired as the cell wires it. The lines go unchanged into a subckt in the run folder, and a second subckt holds the units of Cb alone. We study Cb because the clock of ``benches/clock.inc`` starts with PHI1 high at t = 0. GB then holds B at VSS in the operating point, and Cb's first X phase opens with a real gate edge. Ca is the same group half a period later. Only I4's output is left open, because GA is not in the deck.

The deck holds X at 0.6 V with an ideal source and measures the current into X through a 0 V source. It includes ``benches/clock.inc`` and sets fref on a later ``.param`` line. The kit lines come from ``runner.model_header`` with the process, supply, temperature and passives of each case, typical models without mismatch. The control block runs one ngspice thread with ``option klu method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14``. We use Gear because the trapezoidal rule rings the current of the ideal X source by about 0.9 uA from one step to the next on a settled plate. Ca is measured first, by an ac analysis of the units at 1 MHz with 0.6 V across them. The transient then runs for 3.25 clock periods with the step held to 10 ps.

For each of the three X phases the deck reads the following figures.

* The gate edge is the moment P2B falls through half of vdd.
* The end of the X phase is 0.1 ns before PHI2 falls through half of vdd, ahead of its 100 ps edge, which couples into the plate through I3 and the gates of SB once it starts.
* The gap is abs(V(X) - V(B)) at the end of the phase, as a fraction of 0.6 V. A phase passes below 0.1%.
* The settle time runs from the gate edge to the last sample before the end of the phase at which the gap is above 0.1% of 0.6 V.
* The charge from X is the integral of the current into X from PHI1 falling through half of vdd to PHI1 rising through 10% of vdd, a window that holds the X phase and both non-overlap gaps. It is compared with Ca times 0.6 V.
* The charge left at turn-off is the step of V(B) from the end of the phase to PHI1 rising through 10% of vdd, when SB is off and GB not yet on, times Ca. It is also compared with Ca times 0.6 V.

The script exits with 1 if a run fails or if any X phase of the three settling cases ends with a gap of 0.1% or more. The three tt runs at 10 MHz are printed but not judged.

The run is ``python3 benches/study/scref_settling.py`` with four ngspice processes at once, run folder ``build/study/scref_settling/20261225-112908``, exit 0, in 29 s. ``runner.checkout_commit`` gives 3c2d581 for the script, ``cells/scref.py`` and ``benches/clock.inc``, and the group's lines are kept in the run folder as ``scref_group.spice``.

Results
-------

B starts within 2.3 uV of VSS in every run. The three X phases of each run agree to 2 ps in settle time and 0.002 fC in charge, and their turn-off steps agree to 0.1 uV. The tables therefore give the first X phase. The script does not print the time from the gate edge to the end of the phase, so we take it from the measurements edge_1 and fall_1 in each run's log.

The settling cases are judged against the limit of 0.1%.

=========================  =======  =====  ======  ======  =========  ===========  ===========  ===========  =============  ===========
Case                       Models   Temp   VDD     Clock   Ca         Gap at end   Settle time  Edge to end  Charge from X  Over Ca Vbg
=========================  =======  =====  ======  ======  =========  ===========  ===========  ===========  =============  ===========
ss_cold_fastpassives_1v08  ss, bcs  -40 C  1.08 V  10 MHz  0.8650 pF  0.00999 ppm  23.11 ns     46.76 ns     531.03 fC      +2.316%
ss_cold_fastpassives_1v32  ss, bcs  -40 C  1.32 V  10 MHz  0.8650 pF  0.00989 ppm  23.06 ns     46.80 ns     532.71 fC      +2.641%
tt_20mhz                   tt, typ  27 C   1.20 V  20 MHz  0.9596 pF  15.5 ppm     15.65 ns     21.80 ns     589.95 fC      +2.468%
=========================  =======  =====  ======  ======  =========  ===========  ===========  ===========  =============  ===========

The tt runs at 1.2 V and 10 MHz show the charge left at turn-off over temperature.

=======  =====  =========  ==========  ===========  ============  ===========  =========  =============
Case     Temp   Ca         Gap at end  Settle time  Step of V(B)  Charge left  Of Ca Vbg  Over Ca Vbg
=======  =====  =========  ==========  ===========  ============  ===========  =========  =============
tt_cold  -40 C  0.9593 pF  0.0233 ppm  16.55 ns     +8.265 mV     +7.929 fC    +1.378%    +2.410%
tt       27 C   0.9596 pF  0.448 ppm   15.65 ns     +8.572 mV     +8.225 fC    +1.429%    +2.470%
tt_hot   125 C  0.9599 pF  22.2 ppm    13.69 ns     +9.181 mV     +8.813 fC    +1.530%    +2.661%
=======  =====  =========  ==========  ===========  ============  ===========  =========  =============

The gap at the end of the phase stays below 23 ppm of X in every run, against a limit of 1000 ppm. The slowest plate is the one at ss and -40 C, which still has 23.7 ns of its 46.8 ns phase to go when it reaches 0.1%. The supply hardly moves it, since the PMOS gate goes to VSS at either supply and the source-gate voltage is X alone. At tt the 20 MHz clock leaves 6.15 ns to spare.

The excess of the charge from X over Ca Vbg is part of the term e in Iref = 2 Vbg Ca Fref (1 + e) of the notes scref, the switched-capacitor current reference. Ca here is the units alone. The drains of SB and GB on B, the overlaps of both switches and the turn-off charge can all add to what X supplies, and the deck does not split them.

When the PMOS turns off, the plate steps up by 8.3 to 9.2 mV at tt. The charge left grows by 0.88 fC from -40 C to 125 C, which is 0.15 points of Ca Vbg or about 11% of itself. The step holds the share of the channel charge that goes to the plate and the feedthrough of the gate edge through the overlap capacitance of SB. At ss and -40 C the same step gives 6.67 fC at 1.08 V and 7.68 fC at 1.32 V, so part of the term follows the gate swing.

Not covered
-----------

Only one group was simulated, Cb, between ideal sources. A2, the hold capacitor Cx, the ripple on X and the other group are not in the deck, and neither is any layout parasitic. Mismatch was not drawn. The discharge of the plate through GB in the ground phase was not judged. ss at 20 MHz was not run, and since its settle time at 10 MHz is longer than the 21.80 ns from edge to end that 20 MHz leaves, that case needs its own run before the clock goes above 10 MHz at the slow corner. ff, the hot slow corners, the slow passives and supplies other than 1.2 V at tt were not run. No run at a looser reltol or a shorter time step was made on this group, so the figures rest on the settings above alone. The channel charge was not separated from the gate feedthrough.
