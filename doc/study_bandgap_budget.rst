Mismatch budget of the bandgap
==============================

The spread of VBG comes from five device groups of the bandgap: the npn array, A1, the M1:M2 sources with their cascodes, M3 with its cascode and the resistors, plus a small rest. On the netlist of commit 3101e02 (Q1:Q2 = 25:200, cascoded sources, A1's input pair at 12 by 60 um) the whole netlist gives a VBG sigma of 0.500% of the mean at ss_cold_fastpassives and 0.622% at tt, each from 30 mismatch samples. The cold figure meets the 0.6% of the row sigma_cold, while the tt figure misses the 0.4% of the stretch row sigma_typ. At ss_cold_fastpassives the npn array is the largest term at 0.370%, and A1 follows at 0.281% with an input offset sigma of 0.280 mV.

How the sizing got here
-----------------------

The first sizing (commit 143a1b4, Q1:Q2 = 16:128) gave 0.662% with every device on at ss_cold_fastpassives. A1 was the largest term at 0.466%, with an offset sigma of 0.473 mV, and the npn array gave 0.431%. The larger A1 of the next step brought A1's share near 0.28%, but the total stayed near 0.6%, because the npn share at 16:128 is 0.43% and leaves little room for the rest. That intermediate sizing was not committed, and no run of it is repeated here. As a check with the runs below, the npn share of 16:128 (0.431%) together with the other groups of 3101e02 gives 0.554% by root-sum-square. That is within 0.05% of the row, which is less than the sampling error of a 30-sample sigma (about 0.07% here). The study therefore moved the core to 25:200, one of the routes that the sukprim architecture names (section Bandgap core).

=========  ==================  ==================
Group      143a1b4, 16:128     3101e02, 25:200
=========  ==================  ==================
npn        0.431%              0.370%
A1         0.466% (0.473 mV)   0.281% (0.280 mV)
M1:M2      0.120%              0.155%
M3         0.088%              0.087%
resistors  0.086%              0.094%
rest       0.050%              0.048%
all on     0.662%              0.500%
=========  ==================  ==================

Both columns are sigma over mean at ss_cold_fastpassives with seeds 1 to 30. The first comes from the script of commit 6fedf4c on the netlist of 143a1b4, the second from the run below.

Bench and runs
--------------

The deck ``benches/study/bandgap_budget.sp`` feeds the bandgap subckt from an ideal supply at the corner's vdd. From one operating point it prints VBG, Vbe1 (V(A)) and A1's input offset (V(B) minus V(A), which A1 holds at its own offset). It carries the same nodeset on VBG and PBIAS and the same options as ``benches/bandgap.sp``, because a fresh operating point fails to converge in a few samples without them. The runs of 3101e02 below used ``option klu rshunt=1e12 gmin=1e-11``. From 6c561ff both decks use ``option klu rshunt=1e14 reltol=1e-5``, which leaves VBG as it is without the shunt, where the older pair moved it by 0.3 to 0.4 mV.

The script ``benches/study/bandgap_budget.py`` reads ``cells/bandgap.spice`` at run time and writes seven copies of it into the run folder. The first is unchanged, so every device draws its mismatch. In each of the others, every instance outside one group gets ``mm_ok=0`` appended to its line, and the kit's mismatch libraries then give that instance its typical value. The groups are picked by instance name, and the counts below are those of 3101e02:

=========  =================================================  =========
Group      Instances                                          Count
=========  =================================================  =========
npn        XQ1_*, XQ2_*                                       25 + 200
A1         XMA*, XML*                                         6
M1:M2      XM1_*, XM1C, XM2_*, XM2C                           6
M3         XM3_*, XM3C                                        3
resistors  XR*                                                547
rest       XMT_1, XMB, XM4, XMKB, XMKS, XQS_*, XMS*           16
=========  =================================================  =========

Each run uses the corner's mismatch sections and ``.option seed`` set to seeds 1 to 30. ngspice-45 runs with KLU, one thread a run and at most two runs at a time. The script fails on an ngspice error, on a missing or unreadable value, and on a group whose 30 VBG samples are all equal. The samples are written to ``samples.csv`` in the run folder.

Two runs were made with the script of commit 3101e02 on ``cells/bandgap.spice`` of commit 3101e02, seeds 1 to 30:

* ``python3 benches/study/bandgap_budget.py`` at ss_cold_fastpassives (ss MOS, bcs passives and hbt, -40 C, 1.08 V), run folder ``build/study/bandgap_budget/20261224-065034``, 2 min 17 s.
* ``python3 benches/study/bandgap_budget.py --corner tt`` (27 C, 1.2 V), run folder ``build/study/bandgap_budget/20261224-065252``, 1 min 47 s.

Results
-------

ss_cold_fastpassives:

=============  =========  =========  =========  ===============  ==========  ============
Mismatch on    Instances  VBG mean   VBG sigma  Sigma over mean  Vbe1 sigma  Offset sigma
=============  =========  =========  =========  ===============  ==========  ============
all            803        0.59805 V  2.992 mV   0.500%           0.608 mV    0.2652 mV
npn            225        0.59856 V  2.213 mV   0.370%           0.548 mV    0.0004 mV
A1             6          0.59811 V  1.679 mV   0.281%           0.159 mV    0.2801 mV
M1:M2          6          0.59839 V  0.930 mV   0.155%           0.102 mV    0.0000 mV
M3             3          0.59823 V  0.518 mV   0.087%           0.000 mV    0.0000 mV
resistors      547        0.59826 V  0.562 mV   0.094%           0.048 mV    0.0000 mV
rest           16         0.59836 V  0.288 mV   0.048%           0.027 mV    0.0482 mV
RSS of groups                        3.041 mV   0.508%
=============  =========  =========  =========  ===============  ==========  ============

tt:

=============  =========  =========  =========  ===============  ==========  ============
Mismatch on    Instances  VBG mean   VBG sigma  Sigma over mean  Vbe1 sigma  Offset sigma
=============  =========  =========  =========  ===============  ==========  ============
all            803        0.59909 V  3.727 mV   0.622%           0.802 mV    0.3003 mV
npn            225        0.59963 V  2.869 mV   0.478%           0.708 mV    0.0048 mV
A1             6          0.59903 V  1.803 mV   0.301%           0.170 mV    0.3012 mV
M1:M2          6          0.59935 V  0.853 mV   0.142%           0.098 mV    0.0026 mV
M3             3          0.59921 V  0.460 mV   0.077%           0.018 mV    0.0026 mV
resistors      547        0.59918 V  0.595 mV   0.099%           0.050 mV    0.0001 mV
rest           16         0.59931 V  0.100 mV   0.017%           0.033 mV    0.0120 mV
RSS of groups                        3.576 mV   0.597%
=============  =========  =========  =========  ===============  ==========  ============

The signoff run of commit 3101e02 gave sigma_cold = 0.500% (30 samples) and sigma_typ = 0.622% at tt. The all-on rows above agree with both to the last digit shown.

Without A1 the groups at ss_cold_fastpassives add to 0.424%, so A1 may grow to about 0.42% (an offset sigma near 0.42 mV at the measured gain) before the cold total reaches 0.6%. At tt the npn share alone is 0.478%, above the 0.4% of sigma_typ, so the stretch row can't be met by any change outside the npn array. The sukprim architecture (section Budgets) expects this, since the npn share at typical is 1.29 times the cold one.

The budget of the sukprim architecture (section Budgets) at 25:200 against the cold shares:

=========  =========================  ================
Group      Architecture               Measured
=========  =========================  ================
npn        0.41%                      0.370%
A1         0.2 mV                     0.280 mV (0.281%)
M3         0.12%                      0.087%
M1:M2      0.07%                      0.155%
resistors  0.07%                      0.094%
rest                                  0.048%
bandgap    0.6% (sigma_cold)          0.500%
=========  =========================  ================

A1 is 40% over the 0.2 mV of the architecture's budget and M1:M2 is more than twice its share, while the npn array and M3 are below theirs. The total closes with 0.1% to spare.

Samples and sampling error
--------------------------

Note that the groups and the all-on run are different samples, even with the same seeds. For a given seed, ngspice hands out the mismatch draws one after the other to the instances that draw, in the order of the netlist. An instance with ``mm_ok=0`` takes no draw, so every instance after it gets a different number, and a different instance count shifts the draws in the same way. A separate three-unit npn deck with seed 7 shows it directly. With ``mm_ok=0`` on the first unit, or with the first unit removed, the second unit gets the first unit's draw and the third the second's. The samples of the two runs show the consequence. A1's offset in the A1-only run and the offset in the all-on run, which A1 dominates, have a correlation of -0.05 over the 30 seeds at ss_cold_fastpassives and 0.09 at tt.

Each sigma of 30 samples therefore carries about 13% of sampling error on its own (1/sqrt(2 x 29)), and the groups do not share it with the all-on run. That is why the root-sum-square of the groups and the all-on figure differ, by 1.6% at ss_cold_fastpassives (0.508% against 0.500%) and by 4% at tt (0.597% against 0.622%). Both gaps are well inside the sampling error, and neither says anything about interaction between the groups. The report on 143a1b4 read the closeness of the two figures as such evidence, which it is not.

Hand comparison
---------------

A1's offset reaches VBG with a gain of R3/(Z_B - Z_A), about 5.9 at the first sizing (sukprim design review, finding R3-1). In the A1-only runs the ratio of the VBG sigma to the offset sigma is 5.99 at both corners, and a straight-line fit of VBG against the offset over the 30 samples gives 5.99 at ss_cold_fastpassives and 5.98 at tt. The loop study works out R3/(Z_B - Z_A) = 6.00 at tt from the resistor counts and the diode currents of 3101e02.

Every npn13G2 unit has an independent 10% sigma on its saturation current. With Q1's gain g1 = 5.6 and Q2's g2 = 5.0 (same finding), and N1 = 25 and N2 = 200 counted from the netlist ::

    sigma(VBG) = nf VT sqrt(g1^2 0.1^2 / N1 + g2^2 0.1^2 / N2)

With nf = 1.018, nf VT is 20.45 mV at -40 C and 26.33 mV at 27 C, and the root is 0.1174.

========================================  ========  ========
Figure                                    Hand      Measured
========================================  ========  ========
A1 gain into VBG, ss_cold_fastpassives    5.9       5.99
npn sigma of VBG, ss_cold_fastpassives    2.402 mV  2.213 mV
npn sigma over the mean                   0.402%    0.370%
npn sigma of VBG, tt                      3.092 mV  2.869 mV
npn sigma over the mean                   0.516%    0.479%
========================================  ========  ========

The npn figures are 8% and 7% below the hand values, which is within one standard error of a 30-sample sigma. The gains 5.6 and 5.0 belong to the first sizing. With the resistor counts of 3101e02 (R1 of 24 units, R2A and R2B of 201, R3 of 115.75) the formulas of the same finding give 5.7 and 5.1, which would raise the hand figure by about 1.4%. The script keeps 5.6 and 5.0.

The final netlist
-----------------

The sizing that signoff runs (commit 6c561ff) differs from 3101e02 only in R3, which is 116 units against 115.75. The quarter unit is four units in parallel, so the instance count changes by three and every later instance draws another number. The same script at commit 4b5f3c7 (netlist as 6c561ff), run folders ``build/study/bandgap_budget/20261224-071455`` and ``20261224-071455-2`` for tt:

=============  ======================  =================
Mismatch on    ss_cold_fastpassives    tt
=============  ======================  =================
all            0.607% (0.2967 mV)      0.709% (0.3113 mV)
npn            0.371%                  0.481%
A1             0.281% (0.2801 mV)      0.303% (0.3016 mV)
M1:M2          0.156%                  0.142%
M3             0.087%                  0.080%
resistors      0.093%                  0.099%
rest           0.048%                  0.013%
RSS of groups  0.509%                  0.600%
=============  ======================  =================

Every group reads within 0.004% of 3101e02, while the all-on figure moves from 0.500% to 0.607% at ss_cold_fastpassives, past the row. The signoff run of 6c561ff gave the same 0.607% and 0.709%. The design therefore sits near 0.51 to 0.55% at ss_cold_fastpassives, and the row passes or fails with the draw. With the resistors later split into 1 by 3.865 um units, the signoff run of 09fccc0 read 0.489%, and the row stays open only for its extracted figure.

A1 split into its parts, in a separate run of the A1-only case at ss_cold_fastpassives on the netlist of 6c561ff (seeds 1 to 30, mismatch on one part at a time): the input pair XMA1 and XMA2 give 0.169 mV of offset, the loads XML1 and XML2 0.169 mV and the self-cascodes 0.075 mV. A1's 0.28 mV is therefore shared evenly between the pair and the loads.

Not covered
-----------

Only ss_cold_fastpassives and tt were run, with seeds 1 to 30, so every sigma above carries about 13% of sampling error, and the groups are not the same samples as the all-on run. The figures come from one operating point per sample, with no temperature sweep and no start-up. Q1 and Q2 were switched on together, so their separate gains were not measured. The source cascodes were not split from their sources.
