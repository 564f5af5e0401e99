Stability of A1's loop in the bandgap
=====================================

A1 closes two loops through PBIAS and the sources M1 and M2. Through node B, its non-inverting input, the feedback is negative, and through node A it is positive. The negative loop wins because node B sees a larger small-signal impedance than node A, and the dominant pole sits on PBIAS, where A1's output resistance meets the gates of the PMOS sources. The netlist of commit 3101e02 has no compensation device, so those gates alone set the pole. On that netlist the total loop has 42.8 to 64.6 dB of DC gain, crosses unity between 41 and 95 kHz and keeps 53.0 to 67.1 degrees of phase margin at the five corners, with the least at ff_cold. The negative loop is 2.75 to 2.78 times the positive loop. Every corner passes the 45 degree limit. The gate capacitance of A1's larger input pair, which loads A and B, costs 9 to 16 degrees of that margin.

The loop and the break
----------------------

A1 is an NMOS pair with self-cascodes (XMA1 and XMA1C with their gates on B, XMA2 and XMA2C on A) and the PMOS mirror XML1 and XML2 as its load. Its output is PBIAS, which drives the gates of the six 20 by 20 um source units (XM1_1, XM1_2, XM2_1, XM2_2, XM3_1, XM3_2) and of A1's own bias source XM4. Each pair of units feeds a drain node (DM1, DM2, DM3), and a cascode (XM1C, XM2C, XM3C, gates on VC) passes the current on to A, B and VBG. A rise of B over A raises PBIAS, which lowers the current of M1 into A and of M2 into B. Node B moves more than node A, since its impedance is R2B in parallel with R1 and Q2 (Z_B) against R2A in parallel with Q1 at node A (Z_A). So the loop through B is negative and the loop through A is positive, and their difference is the loop that holds A equal to B.

We break the loop at A1's input gates, because a gate loads its node only with its capacitance and a small tunnelling current, so cutting there hardly disturbs A or B. The script writes a study copy of ``cells/bandgap.spice`` into the run folder as subcircuit ``bandgap_open``. In it the gates of XMA1 and XMA1C move from B to a new node GB and the gates of XMA2 and XMA2C from A to GA (the devices are picked by the name patterns ``XMA1*`` and ``XMA2*``, and each must have its gate on the expected node). The testbench ties GB to B and GA to A through 1e9 H inductors, so the operating point is the normal one, and drives GB and GA through 1 F capacitors from AC sources. These ideal parts exist only in the study deck.

A cut gate would leave B and A without the gate capacitance of the input devices, which is now 4.8 pF on each node at tt (XMA1 is 12 by 60 um). We therefore keep a copy of every moved device on the node side. The copy has its gate on B (or A), and its drain, source and bulk follow the real device's terminals through unity-gain voltage sources, so the current it draws from B is exactly the gate current the real device would draw. The copies are what the closed circuit has, so they are kept in the study run, and a second run without them shows their cost. Note that the copies also pass some of the test signal from GB to B through their gate-source capacitance, because their sources follow TAIL, which moves with GB. At tt this lifts the total loop gain to -8.9 dB at 1 GHz, against -40 dB without the copies. It is below unity and does not bear on the margins.

Each corner runs one operating point and three AC sweeps from 1 Hz to 1 GHz with 100 points a decade:

========  ================  ================  ==========================================
Run       AC at GB          AC at GA          Loop gain
========  ================  ================  ==========================================
total     +vt/2             -vt/2             T = -(v(B) - v(A)) / (v(GB) - v(GA))
negative  vt                0                 T_neg = -v(B) / v(GB)
positive  0                 vt                T_pos = v(A) / v(GA)
========  ================  ================  ==========================================

With these signs a stable negative loop gives a positive real T at low frequency, and T_pos is the magnitude of the positive loop with its own sign, so that T is close to T_neg - T_pos. The script checks the sign from the sweep itself, and the superposition test in ``tests/test_bandgap_loop.py`` holds T to within 1% of T_neg - T_pos at tt.

The total run also writes V(PBIAS), so the phase of T at the unity-gain frequency can be split in two. A1's part, from V(GB) - V(GA) to V(PBIAS), is an integrator above the dominant pole and lags by 90 degrees plus whatever A1 adds. The core's part, from V(PBIAS) to V(B) - V(A), is an inversion plus whatever the sources, cascodes, diodes and the gate load add. The phase margin is 90 degrees minus the two extra lags, taken at the sweep point nearest the unity-gain frequency.

A corner passes when the total DC loop gain is positive and above 0 dB, the phase margin is at least 45 degrees at every unity crossing, and abs(T_neg) is above abs(T_pos) at DC. The unity crossing and the phase crossover are interpolated linearly in log frequency between sweep points. The DC figures are read at 1 Hz, and the script refuses a sweep whose first point lies more than 5 degrees off 0 or 180 degrees. It also refuses an operating point with less than 20 mV across R1, which would be the diodes-off state. A missing or garbled sweep file, a value ngspice did not print, an ngspice error or a loop that does not cross unity in the sweep leaves the corner unjudged, and the script then exits non-zero. The option ``--drop`` still deletes an instance and its units from the study copy, but no run below uses it.

Runs
----

Both runs use ``benches/study/bandgap_loop.py`` of commit 64adf92 on ``cells/bandgap.spice`` of commit 3101e02, with the typical models of each corner (no mismatch), ngspice-45 with KLU, one thread a run and at most two runs at a time. Each takes about 20 s. ::

    python3 benches/study/bandgap_loop.py
    python3 benches/study/bandgap_loop.py --no-gate-load

Results
-------

With the gate-load copies (run folder ``build/study/bandgap_loop/20261224-070730``):

====================  =======  ==========  ============  ==================  =========  =========  =====  =======
Corner                DC gain  Unity gain  Phase margin  Gain margin         abs T_neg  abs T_pos  Ratio  Verdict
====================  =======  ==========  ============  ==================  =========  =========  =====  =======
tt                    59.6 dB  66.1 kHz    60.0 deg      13.4 dB at 225 kHz  1491       541.5      2.754  pass
ss_hot                57.3 dB  41.4 kHz    67.1 deg      16.2 dB at 191 kHz  1150       414.1      2.776  pass
ff_cold               60.3 dB  94.6 kHz    53.0 deg      11.1 dB at 255 kHz  1632       593.4      2.750  pass
ss_cold_fastpassives  64.6 dB  90 kHz      53.6 deg      12.7 dB at 270 kHz  2659       964        2.759  pass
ff_hot_slowpassives   42.8 dB  43.3 kHz    66.3 deg      15.3 dB at 185 kHz  216.2      78.17      2.766  pass
====================  =======  ==========  ============  ==================  =========  =========  =====  =======

====================  ==========  ====================  ========
Corner                Unity gain  A1 lag beyond 90 deg  Core lag
====================  ==========  ====================  ========
tt                    66.1 kHz    14.6 deg              15.5 deg
ss_hot                41.4 kHz    12.1 deg              11.0 deg
ff_cold               94.6 kHz    16.9 deg              20.4 deg
ss_cold_fastpassives  90 kHz      16.3 deg              19.8 deg
ff_hot_slowpassives   43.3 kHz    12.1 deg              11.8 deg
====================  ==========  ====================  ========

Without the copies (``--no-gate-load``, run folder ``build/study/bandgap_loop/20261224-070752``):

====================  =======  ==========  ============  ==================  =========  =========  =====  =======
Corner                DC gain  Unity gain  Phase margin  Gain margin         abs T_neg  abs T_pos  Ratio  Verdict
====================  =======  ==========  ============  ==================  =========  =========  =====  =======
tt                    59.6 dB  67 kHz      72.4 deg      21.3 dB at 571 kHz  1491       541.6      2.754  pass
ss_hot                57.3 dB  41.7 kHz    75.8 deg      22.9 dB at 441 kHz  1149       413.9      2.776  pass
ff_cold               60.3 dB  96.8 kHz    69.3 deg      20.0 dB at 700 kHz  1632       593.5      2.750  pass
ss_cold_fastpassives  64.6 dB  91.7 kHz    69.8 deg      20.3 dB at 666 kHz  2660       964.3      2.759  pass
ff_hot_slowpassives   42.8 dB  43.8 kHz    75.7 deg      22.5 dB at 450 kHz  216.3      78.19      2.767  pass
====================  =======  ==========  ============  ==================  =========  =========  =====  =======

====================  ==========  ====================  ========
Corner                Unity gain  A1 lag beyond 90 deg  Core lag
====================  ==========  ====================  ========
tt                    67 kHz      14.9 deg              2.8 deg
ss_hot                41.7 kHz    12.1 deg              2.1 deg
ff_cold               96.8 kHz    17.3 deg              3.5 deg
ss_cold_fastpassives  91.7 kHz    16.7 deg              3.4 deg
ff_hot_slowpassives   43.8 kHz    12.1 deg              2.1 deg
====================  ==========  ====================  ========

The ratio of the negative to the positive loop is 2.75 to 2.78 at every corner, because it is set by Z_B/Z_A, a ratio of resistors and of equal diode currents. The DC gain is lowest at ff_hot_slowpassives (42.8 dB, against 57.3 dB at ss_hot at the same supply and temperature).

On the netlist of 143a1b4 the margins were 79 to 84 degrees with the phase crossover at 0.67 to 1.0 MHz. Two changes of 3101e02 took most of that away. The core now lags by 11 to 20 degrees at the unity-gain frequency, against 2 to 3.5 degrees without the copies, so almost all of the core's lag is the gate load of the input pair. By hand, 4.8 pF on Z_B = 64 kohm and on Z_A = 23 kohm put poles at 514 kHz and 1.42 MHz and lag the difference by about 10 degrees at 66 kHz. The copies add 12.7 degrees at tt, and we did not trace the rest, which probably comes from their gate-source capacitance to the moving TAIL. A1 lags by 12 to 17 degrees beyond its 90. Its mirror pole at N1 is gm of XML1 over the gates of XML1 and XML2, 5.27 uS over 2.5 pF, or 335 kHz at tt, because the loads are now 8 by 20 um. Together these put the phase crossover at 185 to 270 kHz, only 2.7 to 4.6 times above the unity-gain frequency, which is why the gain margins are 11 to 16 dB.

The DM nodes add no pole that matters. At tt each cascode has gm + gmb = 52.4 uS, and DM1 carries its 0.24 pF of gate capacitance plus about 0.05 pF of drain capacitance of the two source units (read from a separate operating point), which puts the pole near 29 MHz, 440 times the unity-gain frequency, for 0.13 degrees of lag. The runs without the copies bound it too, since there the core lags only 2.1 to 3.5 degrees at unity with the DM nodes, the diodes and the sources all included. The cascodes also pass the source current on almost unchanged, because their gm + gmb is 270 times the output conductance of the two units below them (0.195 uS).

The path from PBIAS through XM4 and the tail matters more. A separate run of the tt deck of the study run, with XM4's gate moved from PBIAS to a source at its operating-point voltage (0.688263 V), gave 45.4 dB of DC gain, 60.0 kHz unity-gain frequency and 68.4 degrees of phase margin (gain margin 15.4 dB at 276 kHz). So this path adds about 14 dB of DC gain at tt, raises the unity-gain frequency by 10% and costs 8.4 degrees of margin. The mechanism at the unity-gain frequency is worked out in the hand comparison below. We did not work out the DC part, nor why the DC gain is lowest at ff_hot_slowpassives.

Hand comparison at tt
---------------------

With one pole on PBIAS, A1's output resistance cancels from the unity-gain frequency, which is then ::

    f_u = Gm gm_M (Z_B - Z_A) / (2 pi C_PBIAS)

where Gm is A1's transconductance and gm_M the transconductance of M1 (or M2). The operating point comes from the tt run with the copies, which prints it below its result table.

Gm comes from the self-cascode of XMA1 (bottom, gm1 = 7.08 uS, gds1 = 0.262 uS) and XMA1C (top, gm2 = 17.0 uS, and with its body and output conductance gms2 = 19.4 uS), as Gm = (gm1 gms2 + gm2 gds1) / (gms2 + gds1) = 7.21 uS. M2 is two units of 12.43 uS, so gm_M = 24.9 uS.

A unit resistor of 8 squares of rppd measures 2.125 kohm at res_typ and 27 C, read from a separate operating point of one unit with the kit's end resistance included. So R2A = R2B = 201 units = 427.2 kohm, R1 = 24 units = 51.0 kohm and R3 = 115.75 units = 246.0 kohm. M1 gives 2.435 uA, of which 1.362 uA flows in R2A at A = 0.5820 V, so Q1 carries 1.073 uA and its 25 units have 1/gm = nf VT / I = 26.33 mV / 1.073 uA = 24.5 kohm. This gives Z_A = 427.2 k || 24.5 k = 23.2 kohm. Q2 carries the same current, so Z_B = 427.2 k || (51.0 k + 24.5 k) = 64.2 kohm. The ratio Z_B/Z_A is 2.77, against 2.754 simulated, and R3/(Z_B - Z_A) = 6.00, against the 5.99 of the budget study.

C_PBIAS is the cgg of the six source units (3.14 pF each) and of XM4 (0.62 pF), 19.48 pF in all. The drains on PBIAS (XML2, XMA2C and the kick stack) add under 0.02 pF and are left out.

=======================================================  ===========
Figure                                                   Value
=======================================================  ===========
Gm, XMA1 with XMA1C                                      7.21 uS
gm_M (Z_B - Z_A), hand                                   1.019
gm_M (Z_B - Z_A), from the tt sweep at 1 Hz              1.025
f_u from the formula                                     60.0 kHz
Simulated, XM4 gate held                                 60.0 kHz
Simulated, study run                                     66.1 kHz
f_u with the common-mode term below                      67.7 kHz
=======================================================  ===========

The formula matches the run with XM4's gate held and falls 9% short of the study run. The tt sweep file of the study run places the gap in A1's part. There the core's part has a magnitude of 1.011 at 66.1 kHz, while A1's part has 0.989, which with 19.48 pF means 8.0 uS, not 7.21 uS.

The extra transconductance comes through the tail. A change of PBIAS changes XM4's current and, through XMB and XMT (equal sizes), the tail current. The pair splits that change equally, and the mirror cancels it at PBIAS only below its pole at N1. At 66 kHz the residue is about (f / 335 kHz) gm(XM4)/2 = 0.198 x 10.5 uS / 2 = 1.0 uS, nearly in phase with Gm. The differential part loses 1.4% in the mirror, so A1 acts as about 8.1 uS, which gives the 67.7 kHz in the table, 2.4% above the simulation.

The final netlist
-----------------

The sizing that signoff runs (commit 6c561ff) differs from 3101e02 only in R3, which the loop does not pass through. ``python3 benches/study/bandgap_loop.py`` at commit 4b5f3c7 gave the same DC gain, unity-gain frequency, phase margin, gain margin and loop ratio at every corner to the digits of the table above, so the least phase margin is 53.0 degrees at ff_cold.

Not covered
-----------

The loop was only simulated on the schematic, at the five corner temperatures and without mismatch. The extracted netlist, the extra PMOS copies that scref will hang on PBIAS (more capacitance there lowers f_u and should add margin) and the start-up path were not studied. The common-mode path through XM4 was opened only once, at tt, in a run outside the script. No closed-loop transient and no loop-gain method that accounts for the bilateral coupling through the gate copies (for example a double injection) was run. The large-signal oscillation between the core and the start-up that the forced-offset study found at ff_cold with -10 mV is outside this small-signal study. No hand value of the DC gain was made, because it rests on A1's output resistance and on the path through XM4, which the hand model does not give reliably.
