Settling of the scref SC-resistor switches
==========================================

Each SC resistor of scref is one group of cap_cmim units with its bottom plates on VSS. In its X phase the top plate is joined to X, which sits at Vbg, by a row of sg13_lv_pmos fingers in an n-well on X. In the other phase one sg13_lv_nmos shorts the plate to VSS. The driver pulls the PMOS gate to VSS, so the switch has only X, about 0.6 V, of source-gate voltage at any supply. On the group as ``cells/scref.py`` types it out, the plate settles to within 0.1% of X in every X phase of every case run, which are ss with fast passives at -40 C at both supply ends and 10 MHz, and tt at 20 MHz. The slowest case, ss at -40 C, settles in less than half of the phase. Each X phase draws a few percent more charge from X than Ca Vbg. When the PMOS turns off, it leaves about one and a half percent of Ca Vbg on the plate, and that term grows by about a tenth of itself from -40 C to 125 C.

Bench and runs
--------------

The script ``benches/study/scref_settling.py`` takes the lines of Cb, its ten PMOS fingers SB, its ground switch GB and the four inverters I1 to I4 from the netlist that ``cells/scref.py`` types out. It refuses the netlist if a count differs from the cell's constants or if a switch is not wired to B, P2B, P1D, X and VSS as the study expects. The lines go unchanged into a subckt in the run folder, and a second subckt holds the units of Cb alone. We study Cb rather than Ca because the clock of ``benches/clock.inc`` starts with PHI1 high at t = 0. GB then holds B at VSS in the operating point, and Cb's first X phase opens with a real gate edge. Ca is the same group half a period later. The PMOS gate node P2B carries the gates of SB and the input of I4, and GB is driven from P1D, as in the cell. Only I4's output is left open, because GA is not in the deck.

The deck holds X at 0.6 V with an ideal source through a 0 V source that measures the current into X, and supplies VDD from an ideal source. It includes ``benches/clock.inc`` and sets fref on a later ``.param`` line, which overrides the file's 10 MHz. The kit lines come from ``runner.model_header`` with the process, supply, temperature and passives of each case, typical models without mismatch. The control block runs one ngspice thread with ``option klu method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14``. We use Gear because the trapezoidal rule rings the current of the ideal X source by about 0.9 uA from one step to the next on a settled plate. Ca is measured first, by an ac analysis of the copy of the units at 1 MHz with 0.6 V across them. The transient then runs for 3.25 clock periods with the step held to 10 ps and no initial conditions. B starts within 2.3 uV of VSS in every run.

For each of the three X phases the deck reads the following.

* The gate edge is the moment P2B falls through half of vdd.
* The end of the X phase is 0.1 ns before PHI2 falls through half of vdd, just ahead of its 100 ps edge. Once that edge starts, it couples into the plate through I3 and the gates of SB.
* The gap is abs(V(X) - V(B)) at the end of the phase, as a fraction of 0.6 V. A phase passes below 0.1%.
* The settle time runs from the gate edge to the last sample before the end of the phase at which the gap is above 0.1% of 0.6 V.
* The charge from X is the integral of the current into X from PHI1 falling through half of vdd to PHI1 rising through 10% of vdd. That window holds the X phase and both non-overlap gaps. It is compared with Ca times 0.6 V.
* The charge left at turn-off is the step of V(B) from the end of the phase to PHI1 rising through 10% of vdd, when SB is off and GB not yet on, times Ca. It is also compared with Ca times 0.6 V.

The script exits with 1 if a run fails or if any X phase of the three settling cases ends with a gap of 0.1% or more. The three temperature runs are printed but not judged.

The run is ``python3 benches/study/scref_settling.py`` with four ngspice processes at once, run folder ``build/study/scref_settling/20261225-101146``, exit 0. The script, ``cells/scref.py`` and ``benches/clock.inc`` are not committed yet, so ``runner.checkout_commit`` gives 4a5d634-dirty for each of them. As run, their git blob ids are 25766dc, 933c3f9 and a7ed91d, and the group's lines are kept in the run folder as ``scref_group.spice``.

Results
-------

The three X phases of each run agree to 8 ps in settle time and 0.006 fC in charge, and their turn-off steps are equal. The tables therefore give the first X phase, the one that starts from the plate discharged in the operating point.

Settling, with the time from the gate edge to the end of the phase:

=========================  =======  =====  ======  ======  =========  ==========  ===========  ===========  =============  ===========
Case                       Models   Temp   VDD     Clock   Ca         Gap at end  Settle time  Edge to end  Charge from X  Over Ca Vbg
=========================  =======  =====  ======  ======  =========  ==========  ===========  ===========  =============  ===========
ss_cold_fastpassives_1v08  ss, bcs  -40 C  1.08 V  10 MHz  0.8568 pF  0.0095 ppm  22.90 ns     46.76 ns     526.12 fC      +2.338%
ss_cold_fastpassives_1v32  ss, bcs  -40 C  1.32 V  10 MHz  0.8568 pF  0.0094 ppm  22.85 ns     46.80 ns     527.80 fC      +2.666%
tt_20mhz                   tt, typ  27 C   1.20 V  20 MHz  0.9505 pF  13.6 ppm    15.51 ns     21.80 ns     584.50 fC      +2.492%
=========================  =======  =====  ======  ======  =========  ==========  ===========  ===========  =============  ===========

Charge left at turn-off, tt at 1.2 V and 10 MHz:

=======  =====  =========  ============  ===========  =========  ==================
Case     Temp   Ca         Step of V(B)  Charge left  Of Ca Vbg  Charge over Ca Vbg
=======  =====  =========  ============  ===========  =========  ==================
tt_cold  -40 C  0.9503 pF  +8.343 mV     +7.928 fC    +1.391%    +2.433%
tt       27 C   0.9505 pF  +8.653 mV     +8.225 fC    +1.442%    +2.494%
tt_hot   125 C  0.9508 pF  +9.267 mV     +8.812 fC    +1.545%    +2.686%
=======  =====  =========  ============  ===========  =========  ==================

The switches settle to 0.1% within the X phase in every case, and the gap at the end of the phase stays below 14 ppm of X against a limit of 1000 ppm. The slowest plate is the one at ss and -40 C, which still has a little over half of its phase to go when it reaches 0.1%. The supply hardly moves it, since the PMOS gate goes to VSS at either supply and the source-gate voltage is X alone. At tt the 20 MHz clock leaves 6.3 ns to spare. The three tt runs at 10 MHz settle as well, with the largest gap, 22 ppm, at 125 C.

The charge from X is 2.3 to 2.7% above Ca Vbg, and that excess is part of the term e in Iref = 2 Vbg Ca Fref (1 + e) of the scref notes. Ca here is the units alone. The drains of SB and GB on B, the overlaps of both switches and the turn-off charge can all add to what X supplies, and the deck does not split them.

When the PMOS turns off, the plate steps up by 8.3 to 9.3 mV at tt. The charge left grows by 0.88 fC from -40 C to 125 C, which is 0.15 points of Ca Vbg or about 11% of itself. The step holds the share of the channel charge that goes to the plate and the feedthrough of the gate edge through the overlap capacitance of SB. At ss and -40 C the same step gives 6.67 fC at 1.08 V and 7.68 fC at 1.32 V, so part of the term follows the gate swing.

Two copies of the ss_cold_fastpassives_1v08 deck of an earlier run, which differs from this one only in a comment, were run as separate decks, one at reltol 1e-4 and one with the step held to 5 ps. They moved the settle time by less than 3 ps, the charge by less than 0.002% and the turn-off step by 1 uV at most.

Not covered
-----------

Only one group was simulated, Cb, between ideal sources. The op-amp A2, the hold capacitor Cx, the ripple on X and the other group are not in the deck, and neither is any layout parasitic. Mismatch was not drawn. The discharge of the plate through GB in the ground phase was not judged. ss at 20 MHz was not run. Its 10 MHz settle time is longer than the 21.80 ns from edge to end that tt has at 20 MHz, so that case needs its own run before the clock goes above 10 MHz at the slow corner. ff, the hot slow corners, the slow passives and supplies other than 1.2 V at tt were not run. The channel charge was not separated from the gate feedthrough.
