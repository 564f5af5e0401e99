Mismatch budget of the bandgap
==============================

The spread of VBG comes from five device groups of the bandgap: the npn array, A1, the M1:M2 sources, M3 and the resistors, plus a small rest. At ss_cold_fastpassives the whole netlist gives a VBG sigma of 0.662% of the mean in 30 mismatch samples, which is above the 0.6% of the row sigma_cold. A1 is the largest term at 0.466%, because its input offset has a sigma of 0.473 mV against the 0.15 mV the budget takes. The npn array gives 0.431%, below its hand figure of 0.50%. The other groups together give 0.19%.

Bench and runs
--------------

The deck ``benches/study/bandgap_budget.sp`` feeds the bandgap subckt from an ideal supply at the corner's vdd. From one operating point it prints VBG, Vbe1 (V(A)) and A1's input offset (V(B) minus V(A), which A1 holds at its own offset).

The script ``benches/study/bandgap_budget.py`` reads ``cells/bandgap.spice`` at run time and writes seven copies of it into the run folder. The first is unchanged, so every device draws its mismatch. In each of the others, every instance outside one group gets ``mm_ok=0`` appended to its line. The kit's mismatch libraries then draw with a zero sigma for that instance, so it keeps its typical value. The groups are picked by instance name:

=========  ==================================  =========
Group      Instances                           Count
=========  ==================================  =========
npn        XQ1_*, XQ2_*                        16 + 128
A1         XMA*, XML*                          6
M1:M2      XM1_*, XM2_*                        4
M3         XM3_*                               2
resistors  XR*                                 535
rest       XMT, XMB, XM4, XMC, XQS_*, XMS*     13
=========  ==================================  =========

Every run is at ss_cold_fastpassives (ss MOS, bcs passives and hbt, -40 C, 1.08 V) with the corner's mismatch sections and ``.option seed`` set to seeds 1 to 30. Each group uses the same seeds. ngspice-45 runs with ``option klu``, one thread a run and at most two runs at a time. The script fails on an ngspice error, on a missing or unreadable value, and on a group whose 30 VBG samples are all equal. The samples are written to ``samples.csv`` in the run folder.

The run below is ``python3 benches/study/bandgap_budget.py`` with the script of commit 6fedf4c, on ``cells/bandgap.spice`` as last changed in 143a1b4 (Q1:Q2 = 16:128). It took under two minutes. Every sample sits at the working point, with VBG between 0.5907 and 0.6071 V.

Results
-------

=============  =========  =========  =========  ===============  ==========  ============
Mismatch on    Instances  VBG mean   VBG sigma  Sigma over mean  Vbe1 sigma  Offset sigma
=============  =========  =========  =========  ===============  ==========  ============
all            704        0.59762 V  3.958 mV   0.662%           0.790 mV    0.4582 mV
npn            144        0.59836 V  2.580 mV   0.431%           0.618 mV    0.0006 mV
A1             6          0.59775 V  2.785 mV   0.466%           0.271 mV    0.4728 mV
M1:M2          4          0.59798 V  0.720 mV   0.120%           0.099 mV    0.0002 mV
M3             2          0.59796 V  0.525 mV   0.088%           0.000 mV    0.0000 mV
resistors      535        0.59800 V  0.515 mV   0.086%           0.048 mV    0.0001 mV
rest           13         0.59803 V  0.301 mV   0.050%           0.029 mV    0.0512 mV
RSS of groups                        3.945 mV   0.660%
=============  =========  =========  =========  ===============  ==========  ============

The root-sum-square of the six groups (3.945 mV) is 0.3% below the sigma with every device on (3.958 mV), so the groups add as independent terms and their interactions are negligible. Outside the A1 row the offset column stays below 0.06 mV. The largest of these is the rest group, which holds A1's tail and bias devices (XMT, XMB, XM4).

The budget of the plan (sukprim architecture, section Budgets, at 16:128) against the measured shares:

=========  =================  ================
Group      Plan               Measured
=========  =================  ================
npn        0.50%              0.431%
A1         0.15% (0.15 mV)    0.466% (0.47 mV)
M3         0.12%              0.088%
M1:M2      0.07%              0.120%
resistors  0.07%              0.086%
rest                          0.050%
bandgap    0.54%              0.662%
=========  =================  ================

The npn array and M3 are below their plan, while M1:M2 and the resistors are above theirs and A1 is three times over. Without A1 the groups add to 0.467%, so the bandgap meets 0.6% only if A1's share stays under 0.376%. At the measured gain this is an offset sigma of about 0.38 mV. If the npn share is taken at its hand value of 0.50% instead, A1 must stay under about 0.28 mV.

Hand comparison
---------------

A1's offset reaches VBG with a gain of R3/(Z_B - Z_A), about 5.9 at this sizing (sukprim design review, finding R3-1). In the A1-only run the ratio of the VBG sigma to the offset sigma is 5.89, and a straight-line fit of VBG against the offset over the 30 samples gives 5.89 as well.

Every npn13G2 unit has an independent 10% sigma on its saturation current. With Q1's gain g1 = 5.6 and Q2's g2 = 5.0 (same finding), and N1 = 16 and N2 = 128 counted from the netlist ::

    sigma(VBG) = nf VT sqrt(g1^2 0.1^2 / N1 + g2^2 0.1^2 / N2)

With nf = 1.018 and VT = 20.09 mV at -40 C this is 3.003 mV, or 0.502% of the mean.

===========================  ========  ========
Figure                       Hand      Measured
===========================  ========  ========
A1 gain into VBG             5.9       5.89
npn sigma of VBG             3.003 mV  2.580 mV
npn sigma over the mean      0.502%    0.432%
===========================  ========  ========

The npn figure is 14% below the hand value. A sigma from 30 samples has a standard error of about 13%, so the gap is about one standard error. The budget should keep the hand value until more seeds are run.

Not covered
-----------

Only ss_cold_fastpassives was run. The script takes ``--corner tt`` for the stretch row sigma_typ, but that run was not made. Only seeds 1 to 30 were run, so every sigma above carries about 13% of sampling error. The figures come from one operating point per sample, with no temperature sweep and no start-up. Q1 and Q2 were switched on together, so their separate gains of 5.6 and 5.0 were not measured. A1 was not split into its input pair, self-cascodes and load.
