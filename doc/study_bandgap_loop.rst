Stability of A1's loop in the bandgap
=====================================

A1 closes two loops through PBIAS and the sources M1 and M2. Through node B, its non-inverting input, the feedback is negative, and through node A it is positive. The negative loop wins because node B sees a larger small-signal impedance than node A, and the dominant pole sits on PBIAS, where A1's output resistance meets the gates of the PMOS sources and of the compensation device XMC. On the netlist of commit 143a1b4 the total loop has 43.5 to 60.5 dB of DC gain, crosses unity between 43 and 101 kHz and keeps 79 to 84 degrees of phase margin at the five corners. The negative loop is 2.75 times the positive loop at every corner. Every corner passes. Without XMC the phase margins fall by 1.4 to 2.5 degrees and every corner still passes, so XMC is not needed for stability.

The loop and the break
----------------------

A1 is an NMOS pair with self-cascodes (XMA1 and XMA1C with their gates on B, XMA2 and XMA2C on A) and the PMOS mirror XML1 and XML2 as its load. Its output is PBIAS, which drives the gates of M1, M2, M3, A1's own bias source XM4 and XMC. A rise of B over A raises PBIAS, which lowers the current of M1 into A and of M2 into B. Node B moves more than node A, since its impedance is R2B in parallel with R1 and Q2 (Z_B) against R2A in parallel with Q1 at node A (Z_A). So the loop through B is negative and the loop through A is positive, and their difference is the loop that holds A equal to B.

We break the loop at A1's input gates, because a gate loads its node only with its capacitance and a small tunnelling current, so cutting there hardly disturbs A or B. The script writes a study copy of ``cells/bandgap.spice`` into the run folder as subcircuit ``bandgap_open``. In it the gates of XMA1 and XMA1C move from B to a new node GB and the gates of XMA2 and XMA2C from A to GA (the devices are picked by the name patterns ``XMA1*`` and ``XMA2*``, and each must have its gate on the expected node). The testbench ties GB to B and GA to A through 1e9 H inductors, so the operating point is the normal one, and drives GB and GA through 1 F capacitors from AC sources. These ideal parts exist only in the study deck.

A cut gate would leave B and A without the gate capacitance of the input devices (about 1.2 pF on each node at tt). We therefore keep a copy of every moved device on the node side. The copy has its gate on B (or A), and its drain, source and bulk follow the real device's terminals through unity-gain voltage sources, so the current it draws from B is exactly the gate current the real device would draw. The copies lower the phase margin by 2.2 to 4.4 degrees and the gain margin by 1.4 to 3.6 dB. This is small against the limits, but it is what the closed circuit has, so the copies are kept in every run below. Note that the copies also pass some of the test signal from GB to B through their gate-source capacitance, because their sources follow TAIL, which moves with GB. At tt this lifts the total loop gain to about -12 dB near 1 GHz, against about -35 dB without the copies. It is far below unity and does not bear on the margins.

Each corner runs one operating point and three AC sweeps from 1 Hz to 1 GHz with 100 points a decade:

========  ================  ================  ==========================================
Run       AC at GB          AC at GA          Loop gain
========  ================  ================  ==========================================
total     +vt/2             -vt/2             T = -(v(B) - v(A)) / (v(GB) - v(GA))
negative  vt                0                 T_neg = -v(B) / v(GB)
positive  0                 vt                T_pos = v(A) / v(GA)
========  ================  ================  ==========================================

With these signs a stable negative loop gives a positive real T at low frequency, and T_pos is the magnitude of the positive loop with its own sign, so that T is close to T_neg - T_pos. The script checks the sign from the sweep itself. At every corner T at 1 Hz is real and positive (its phase is within about a degree of zero, as the dominant pole sits between 55 and 300 Hz), and the superposition test in ``tests/test_bandgap_loop.py`` holds T to within 1% of T_neg - T_pos at tt (988.6 against 1555 - 566.2 = 988.8 in the run below).

A corner passes when the total DC loop gain is positive and above 0 dB, the phase margin is at least 45 degrees at every unity crossing, and abs(T_neg) is above abs(T_pos) at DC. The unity crossing and the phase crossover are interpolated linearly in log frequency between sweep points. Decimating the tt and ff_cold sweeps to 4 points a decade moves the unity-gain frequency by 0.03% or less, so 100 points a decade are more than enough. The DC figures are read at 1 Hz, and the script refuses a sweep whose first point lies more than 5 degrees off 0 or 180 degrees. It also refuses an operating point with less than 20 mV across R1, which would be the diodes-off state. A missing or garbled sweep file, a value ngspice did not print, an ngspice error or a loop that does not cross unity in the sweep leaves the corner unjudged, and the script then exits non-zero.

Runs
----

All runs use ``benches/study/bandgap_loop.py`` of commit 85edead on ``cells/bandgap.spice`` of commit 143a1b4, with the typical models of each corner (no mismatch), ngspice-45 with KLU, one thread a run and at most two runs at a time::

    python3 benches/study/bandgap_loop.py
    python3 benches/study/bandgap_loop.py --drop XMC
    python3 benches/study/bandgap_loop.py --no-gate-load

The first is the study itself, the second deletes XMC from the study copy, and the third leaves out the gate-load copies. Each run takes about 50 s.

Results
-------

With XMC (run folder ``build/study/bandgap_loop/20261224-055720``):

====================  =======  ==========  ============  ===================  =========  =========  =====  =======
Corner                DC gain  Unity gain  Phase margin  Gain margin          abs T_neg  abs T_pos  Ratio  Verdict
====================  =======  ==========  ============  ===================  =========  =========  =====  =======
tt                    59.9 dB  69.4 kHz    81.6 deg      23.5 dB at 809 kHz   1555       566.2      2.746  pass
ss_hot                57.9 dB  43.2 kHz    83.8 deg      26.7 dB at 703 kHz   1229       444.9      2.763  pass
ff_cold               60.5 dB  101 kHz     79.1 deg      21.0 dB at 899 kHz   1670       609.2      2.741  pass
ss_cold_fastpassives  56.4 dB  95.4 kHz    79.6 deg      23.9 dB at 1.01 MHz  1037       377        2.749  pass
ff_hot_slowpassives   43.5 dB  45.2 kHz    83.8 deg      25.5 dB at 666 kHz   235.9      85.89      2.747  pass
====================  =======  ==========  ============  ===================  =========  =========  =====  =======

Without XMC (``--drop XMC``, run folder ``build/study/bandgap_loop/20261224-055809``):

====================  =======  ==========  ============  ==================  =========  =========  =====  =======
Corner                DC gain  Unity gain  Phase margin  Gain margin         abs T_neg  abs T_pos  Ratio  Verdict
====================  =======  ==========  ============  ==================  =========  =========  =====  =======
tt                    62.2 dB  85.2 kHz    79.6 deg      21.5 dB at 803 kHz  2021       735.1      2.749  pass
ss_hot                59.4 dB  53 kHz      82.4 deg      24.6 dB at 694 kHz  1460       528.2      2.765  pass
ff_cold               63.1 dB  124 kHz     76.6 deg      19.0 dB at 896 kHz  2248       818.6      2.746  pass
ss_cold_fastpassives  56.7 dB  117 kHz     77.3 deg      21.2 dB at 972 kHz  1075       390.6      2.751  pass
ff_hot_slowpassives   45.1 dB  55.7 kHz    82.2 deg      23.5 dB at 665 kHz  283.4      102.8      2.756  pass
====================  =======  ==========  ============  ==================  =========  =========  =====  =======

The ratio of the negative to the positive loop is 2.74 to 2.77 at every corner, because it is set by Z_B/Z_A, a ratio of resistors and of equal diode currents. The DC gain is lowest at ff_hot_slowpassives (43.5 dB, against 57.9 dB at ss_hot at the same supply and temperature). We did not trace which conductance on PBIAS sets it, and it does not bear on the margins. The phase crossover lies 9 to 16 times above the unity-gain frequency, in the range of the mirror pole at N1 (gm of XML1 over the gates of XML1 and XML2, about 1.4 MHz by hand) and the poles of the core nodes.

XMC is about a fifth of the capacitance on PBIAS (4.3 pF of 23.7 pF at tt, from the operating point below), so removing it raises the unity-gain frequency by 23% and costs 1.4 to 2.5 degrees of phase margin and 2.0 to 2.7 dB of gain margin. The worst margin without XMC is 76.6 degrees at ff_cold. Removing XMC also raises the DC gain by 0.3 to 2.6 dB. The likely reason is XMC's gate tunnelling current (0.87 nA at tt in the PSP model, read from a separate operating point of ``cells/bandgap.spice``), which loads PBIAS.

Hand comparison at tt
---------------------

With one pole on PBIAS, A1's output resistance cancels from the unity-gain frequency, which is then ::

    f_u = Gm gm_M (Z_B - Z_A) / (2 pi C_PBIAS)

where Gm is A1's transconductance and gm_M the transconductance of M1 (or M2). The operating point comes from the tt run with XMC, which prints it below its result table.

Gm comes from the self-cascode of XMA1 (bottom, gm1 = 9.77 uS, gds1 = 0.449 uS) and XMA1C (top, gm2 = 17.5 uS, and with its body and output conductance gms2 = 20.0 uS), as Gm = (gm1 gms2 + gm2 gds1) / (gms2 + gds1) = 9.94 uS. M2 is two units of 12.66 uS, so gm_M = 25.3 uS.

Each unit resistor is 8 squares of rppd at 260 ohm a square, so R2A = R2B = 198 x 2.08 kohm = 412 kohm and R1 = 24 x 2.08 kohm = 49.9 kohm (the kit's end resistance adds about 3%, which we leave out). M1 gives 2.48 uA, of which 1.44 uA flows in R2A at A = 0.5938 V, so Q1 carries 1.04 uA and its 16 units have 1/gm = nf VT / I = 26.3 mV / 1.04 uA = 25.3 kohm. This gives Z_A = 412 k || 25.3 k = 23.8 kohm. Q2 carries the same 1.04 uA, so Z_B = 412 k || (49.9 k + 25.3 k) = 63.6 kohm. The ratio Z_B/Z_A is 2.67, against 2.75 simulated.

The PMOS gates on PBIAS have 6 x 400 um2 in M1, M2 and M3, 80 um2 in XM4 and 400 um2 in XMC, 2880 um2 in all. The kit's sg13_lv_pmos has toxo = 1.97 nm, so Cox = 3.9 eps0 / toxo = 17.5 fF/um2. The sources sit in moderate inversion (Vsg 0.513 V against a threshold of 0.344 V, gm/Id = 10.2 per V), where the gate capacitance lies between the weak-inversion value of about Cox WL (n - 1)/n and the 2/3 Cox WL of strong inversion. The operating point gives cgg = 3.13 pF for each 400 um2 source (0.45 Cox WL) and 4.33 pF for XMC (0.62 Cox WL, since its channel is inverted without a drain voltage).

=====================================================  ===========  ========
C_PBIAS                                                Value        f_u
=====================================================  ===========  ========
Cox times every gate area                              50.5 pF      31.6 kHz
2/3 Cox WL for M1, M2, M3 and XM4, Cox WL for XMC      36.0 pF      44.3 kHz
Sum of cgg from the operating point                    23.7 pF      67.1 kHz
Simulated (tt, with XMC)                                            69.4 kHz
Sum of cgg without XMC                                 19.4 pF      82.1 kHz
Simulated (tt, without XMC)                                         85.2 kHz
=====================================================  ===========  ========

With the capacitance of the operating point the hand value lies 3% to 4% below the simulated unity-gain frequency, with and without XMC, so the dominant pole is the one on PBIAS and a factor of 2 in the simulation would show. The plain area estimate is a factor of 2.2 low, because it counts the full oxide capacitance of gates in moderate inversion. Drain capacitances on PBIAS (XML2, XMA2C and the kick stack) add less than 0.1 pF and are left out.

Not covered
-----------

The loop was only simulated on the schematic, at the five corner temperatures and without mismatch. The extracted netlist, the extra PMOS copies that scref will hang on PBIAS (more capacitance there lowers f_u and should add margin), the common-mode loop through XM4 and the tail, and the start-up path were not studied. No closed-loop transient and no loop-gain method that accounts for the bilateral coupling through the gate copies (for example a double injection) was run. The gate copies are the only replica of the loading at the break, and their effect is the difference between the first and third runs above. No hand value of the DC gain was made, because it rests on A1's output resistance, which the hand model does not give reliably.
