Loop of the scref V-I converter
===============================

In scref the op-amp A2 holds node X at VBG. Its NMOS pair compares X with VBG, and its PMOS mirror load, 1.9/11.2 um, gives one output, the gate G5 of M5. Its tail carries 0.4 uA, mirrored from a 3/10 um PMOS copy of PBIAS. M5, four PMOS units, feeds X, where the hold capacitor Cx and the two SC resistors Ca and Cb sit, so the loop runs from G5 through M5 to X and back through A2. X is on the diode side of the mirror, so G5 rises with X and the loop is negative. Rz in series with Cc from G5 to VDD compensates it, and R5 with C3 filter G5 onto M11's gate. With the loop broken at M5's gates and the SC resistors replaced by their equivalent resistance, the design of commit 3c2d581 keeps at least 45 degrees of phase margin at all five corners and at every Cx that was run. The least margin is at ff_cold with Cx 10% high.

Bench and runs
--------------

The script ``benches/study/scref_loop.py`` takes the netlist that ``cells/scref.py`` types out and writes a study copy into the run folder as subcircuit ``scref_open``. It removes the switched part, which is the 32 units of Ca and Cb, the dummy units of their array, the 20 PMOS fingers to X, the two ground switches and the eight driver transistors. It refuses the netlist if any of these counts differs from the cell's constants or if a line is left on a switched node. In their place a resistor RSC of 1 / (2 Ca Fref) runs from X to VSS. We may replace the SC resistors by their equivalent resistance to find the margin, because the crossover lies 56 to 146 times below Fref. Fref is read from the clock include of the benches (10 MHz). Ca and the drawn Cx are measured at each corner by an ac analysis at 1 MHz of the units as the cell types them out, with 0.6 V across them. Cx is run at its drawn 20 units and at 18 and 22 units, so it moves by 10% either way at every corner.

M5's four gates move to a new node G5M. G5M is tied to G5 through a 1e9 H inductor, so the operating point is that of the closed loop, and it is driven through a 1 F capacitor from an AC source, so above DC the source alone drives the gates. A dummy copy of the four M5 units stays on G5 so that A2 sees its load. Its drain follows X through a unity-gain source, so its gate-drain capacitance carries the current that M5's does in the closed loop, without loading X. Its gates are tied to G5 through a 1 F capacitor and sit on a copy of G5's voltage at DC, so that A2 does not carry the gate leakage of both M5 and the dummy. The loop gain is T = -v(G5) / v(G5M), which is positive at DC for a negative loop. These ideal parts exist only in the study deck.

With ``--break double`` the dummy is left out and the loop is cut by a 0 V source in series, which carries first a voltage and then a current injection. The two ratios Tv and Ti are combined as T = (Tv Ti - 1) / (Tv + Ti + 2), after Middlebrook, which needs no assumption about the loading at the cut. This run checks the dummy.

Each deck uses the kit lines of ``runner.header`` for its corner, typical models without mismatch, and holds IOUT at 0.6 V. The operating point starts from ``.nodeset v(xref.x)=0.6 v(vbg)=0.6 v(xref.g5)={vdd-0.55} v(xref.pbias)={vdd-0.55} v(xref.xbg.s)={vdd} v(xref.xbg.sb)=0`` with ``option klu rshunt=1e14``, and the ac analysis runs from 1 Hz to 1 GHz with 40 points a decade on one ngspice thread. The script interpolates the unity crossing and the -180 degree crossing linearly in log frequency and keeps the least margin if there is more than one crossing. It refuses a sweep whose phase at 1 Hz lies more than 5 degrees off zero, and an operating point with X more than 10 mV from VBG, which would be A2 at a rail. A case passes with a phase margin of at least 45 degrees, and the script exits with 1 if any case fails or does not run.

The runs are ``python3 benches/study/scref_loop.py`` in run folder ``build/study/scref_loop/20261225-112937`` (50 s) and ``python3 benches/study/scref_loop.py --break double`` in ``build/study/scref_loop/20261225-113027`` (73 s), each with four ngspice processes at once. Both exit with 0. ``runner.checkout_commit`` gives 3c2d581 for the script, ``cells/scref.py`` and ``cells/bandgap.spice``, and the study netlists are kept in each run folder. The logs of ss_hot and ss_cold_fastpassives in both runs, of ff_cold at the drawn Cx in the first and of ff_hot_slowpassives at 110% in the second carry the kit's vmax warnings for the bandgap's R1 units. Their number differs between decks with the same DC circuit, so they come from the operating-point iterations. They were not traced further.

Results
-------

Ca, the drawn Cx and the equivalent resistance are the same in both runs.

====================  ==========  ==========  ===============
Corner                Ca          Cx drawn    1 / (2 Ca Fref)
====================  ==========  ==========  ===============
tt                    0.95956 pF  20.0518 pF  52.107 kohm
ss_hot                1.05430 pF  22.0569 pF  47.425 kohm
ff_cold               0.86501 pF  18.0506 pF  57.803 kohm
ss_cold_fastpassives  0.86501 pF  18.0506 pF  57.803 kohm
ff_hot_slowpassives   1.05430 pF  22.0569 pF  47.425 kohm
====================  ==========  ==========  ===============

The loop with M5's gates on the AC source alone gives the study's figures.

====================  ====  =======  ===============  ==================  ==================  ============  ========  ======  =======
Corner                Cx    DC gain  Crossover (kHz)  Phase margin (deg)  Gain margin         X - VBG (mV)  TAIL (V)  G5 (V)  Verdict
====================  ====  =======  ===============  ==================  ==================  ============  ========  ======  =======
tt                    90%   50.1 dB  120.6            62.5                21.4 dB at 691 kHz  -0.56         0.303     0.693   pass
tt                    100%  50.1 dB  117.0            60.4                21.9 dB at 675 kHz  -0.56         0.303     0.693   pass
tt                    110%  50.1 dB  113.6            58.5                22.4 dB at 662 kHz  -0.56         0.303     0.693   pass
ss_hot                90%   45.1 dB  70.9             74.5                24.4 dB at 617 kHz  -1.07         0.330     0.552   pass
ss_hot                100%  45.1 dB  69.8             72.5                24.9 dB at 602 kHz  -1.07         0.330     0.552   pass
ss_hot                110%  45.1 dB  68.7             70.7                25.4 dB at 590 kHz  -1.07         0.330     0.552   pass
ff_cold               90%   53.7 dB  178.8            50.6                18.6 dB at 742 kHz  -0.28         0.298     0.857   pass
ff_cold               100%  53.7 dB  171.6            48.8                19.1 dB at 725 kHz  -0.28         0.298     0.857   pass
ff_cold               110%  53.7 dB  165.2            47.2                19.5 dB at 710 kHz  -0.28         0.298     0.857   pass
ss_cold_fastpassives  90%   52.5 dB  168.0            52.7                19.6 dB at 758 kHz  -0.12         0.249     0.520   pass
ss_cold_fastpassives  100%  52.5 dB  161.5            50.8                20.1 dB at 741 kHz  -0.12         0.249     0.520   pass
ss_cold_fastpassives  110%  52.5 dB  155.7            49.1                20.6 dB at 726 kHz  -0.12         0.249     0.520   pass
ff_hot_slowpassives   90%   43.5 dB  76.6             73.1                23.5 dB at 605 kHz  -2.03         0.373     0.655   pass
ff_hot_slowpassives   100%  43.5 dB  75.3             71.1                24.0 dB at 591 kHz  -2.03         0.373     0.655   pass
ff_hot_slowpassives   110%  43.5 dB  73.9             69.3                24.4 dB at 578 kHz  -2.03         0.373     0.655   pass
====================  ====  =======  ===============  ==================  ==================  ============  ========  ======  =======

The two breaks at the drawn Cx compare as follows.

====================  ===============================  ===============================
Corner                Gates on the source              Double injection
====================  ===============================  ===============================
tt                    117.0 kHz, 60.4 deg, 21.9 dB     116.3 kHz, 60.2 deg, 21.0 dB
ss_hot                69.8 kHz, 72.5 deg, 24.9 dB      69.4 kHz, 72.3 deg, 23.8 dB
ff_cold               171.6 kHz, 48.8 deg, 19.1 dB     170.8 kHz, 48.7 deg, 18.3 dB
ss_cold_fastpassives  161.5 kHz, 50.8 deg, 20.1 dB     160.6 kHz, 50.7 deg, 19.2 dB
ff_hot_slowpassives   75.3 kHz, 71.1 deg, 24.0 dB      74.8 kHz, 70.9 deg, 22.9 dB
====================  ===============================  ===============================

The least phase margin is 47.2 degrees, at ff_cold with Cx at 110%, and every case passes. The phase crosses -180 degrees between 578 and 758 kHz, with 18.6 to 25.4 dB of gain margin.

Over all fifteen cases the double injection agrees with the gates on the source to 0.3 degrees of margin and 0.7% of crossover, so the dummy with its drain on X stands in for M5's gates near the crossover. Its least margin is 47.0 degrees, at the same case. Near the -180 degree crossing the two breaks part a little more. The double injection finds that crossing 3 to 4% lower and reads 0.7 to 1.1 dB less gain margin, 17.8 dB at least.

RSC and Cx put a pole on X at Fref Ca / (pi Cx), 152 kHz at every corner from the formula, because Ca and Cx are both MIM and move together. The crossover follows A2 and M5 instead. It is 69 to 77 kHz at the hot corners, about half the pole frequency, and 156 to 179 kHz at -40 C, just above it, so the cold corners keep the least margin. Each 10% more Cx costs 1.6 to 2.1 degrees. The phase passes -45 degrees at 405 to 527 Hz whatever Cx, so the dominant pole lies on G5 and not on X.

X sits 0.12 to 2.03 mV below VBG, the least at ss_cold_fastpassives and the most at ff_hot_slowpassives. Cx does not move the operating point.

Earlier A2
----------

An earlier A2 with a 1 uA tail, run with the same script on a version of ``cells/scref.py`` that was not committed, crossed over at 224 to 257 kHz at the two cold corners and read 37.9 to 42.3 degrees there with the gates on the source, below 45 degrees at every Cx, with the double injection in agreement. That is why the committed A2 runs its tail at 0.4 uA. On that A2 the series break of the first draft, a source between G5 and M5's gates with the dummy kept, read 9.6 to 12.9 degrees more margin than the other two breaks and would have passed the cold corners. Its ratio holds the divider of G5's impedance against the gates' on top of the loop gain, so the study no longer takes its figures from it.

Not covered
-----------

The loop was simulated on the schematic only, at the five corners of the scref table, with typical models and no mismatch. The sixth corner of the runner, ss_cold_slowpassives, was not run. The series break (``--break series``) was not run on the committed design. The SC resistors were replaced by their mean conductance, so the sampling of X, the term e and the charge of the switches are not in the loop, and no transient of the switched circuit was run here. Cx was run only at 90, 100 and 110% of its drawn value. The bandgap's own loop sits inside the deck but was not studied here. No extracted netlist was run.
