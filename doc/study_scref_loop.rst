Loop of the scref V-I converter
===============================

In scref the op-amp A2 holds node X at VBG. Its NMOS pair compares X with VBG, and its PMOS mirror load gives one output, the gate G5 of M5. M5, four PMOS units, feeds X, where the hold capacitor Cx and the two SC resistors Ca and Cb sit, so the loop runs from G5 through M5 to X and back through A2. X is on the diode side of the mirror, so G5 rises with X and the loop is negative. Rz in series with Cc from G5 to VDD compensates it, and R5 with C3 filter G5 onto M11's gate. With the loop broken at M5's gates and the SC resistors replaced by their equivalent resistance, the phase margin is 48.4 to 65.1 degrees at tt and at the two hot corners. At the two cold corners, ff_cold and ss_cold_fastpassives, it is 37.9 to 42.3 degrees, so the loop misses the plan's 45 degrees there at every Cx that was run.

Bench and runs
--------------

The script ``benches/study/scref_loop.py`` takes the netlist that ``cells/scref.py`` types out and writes a study copy into the run folder as subcircuit ``scref_open``. It removes the switched part, which is the 32 units of Ca and Cb, the dummy units of their array, the 20 PMOS fingers to X, the two ground switches and the eight driver transistors. It refuses the netlist if any of these counts differs from the cell's constants or if a line is left on a switched node. In their place a resistor RSC of 1 / (2 Ca Fref) runs from X to VSS. A study deck may replace the SC resistors by their equivalent resistance to find the margin, because the crossover lies 39 to 93 times below Fref. Fref is read from the clock include of the benches (10 MHz). Ca is measured at each corner by an ac analysis at 1 MHz of one group of units as the cell types them out, with 0.6 V across them. The same measurement gives the drawn Cx, and both are listed below.

Cx is run at its drawn 20 units and at 18 and 22 units. The units keep their drawn size, so Cx moves by 10% either way at every corner.

M5's four gates move to a new node G5M. G5M is tied to G5 through a 1e9 H inductor, so the operating point is that of the closed loop, and it is driven through a 1 F capacitor from an AC source, so above DC the source alone drives the gates. A dummy copy of the four M5 units stays on G5 so that A2 sees its load. Its drain follows X through a unity-gain source, so its gate-drain capacitance carries the current that M5's does in the closed loop, without loading X. Its gates are tied to G5 through a 1 F capacitor and sit on a copy of G5's voltage at DC, because otherwise A2 would carry the gate leakage of both M5 and the dummy. In a trial deck with the dummy's gates on G5 directly, X moved by 0.12 mV at tt. The loop gain is T = -v(G5) / v(G5M), which is positive at DC for a negative loop. These ideal parts exist only in the study deck.

We checked the break in two further ways, with the option ``--break``. With ``double`` the dummy is left out and the loop is cut by a 0 V source in series, which carries first a voltage and then a current injection. The two ratios Tv and Ti are combined as T = (Tv Ti - 1) / (Tv + Ti + 2), after Middlebrook, which needs no assumption about the loading at the cut. With ``series`` the dummy is kept and the AC source sits in series between G5 and the gates. A2 then drives M5's gates through the source as well as the dummy, and the ratio holds the divider of G5's impedance against the gates' on top of the loop gain. Above a few MHz that ratio tends to one instead of falling.

Each deck uses the kit lines of ``runner.header`` for its corner, typical models without mismatch, and holds IOUT at 0.6 V. The operating point starts from ``.nodeset v(xref.x)=0.6 v(vbg)=0.6 v(xref.g5)={vdd-0.55} v(xref.pbias)={vdd-0.55} v(xref.xbg.s)={vdd} v(xref.xbg.sb)=0`` with ``option klu rshunt=1e14``, and the ac analysis runs from 1 Hz to 1 GHz with 40 points a decade on one ngspice thread. The script reads X - VBG, TAIL and G5 from the operating point. It interpolates the unity crossing and the -180 degree crossing linearly in log frequency, keeps the least margin if there is more than one crossing, and refuses a sweep whose phase at 1 Hz lies more than 5 degrees off zero. It also refuses an operating point with X more than 10 mV from VBG, which would be A2 at a rail. A case passes with a phase margin of at least 45 degrees, and the script exits with 1 if any case fails or does not run.

The runs are ::

    python3 benches/study/scref_loop.py
    python3 benches/study/scref_loop.py --break double
    python3 benches/study/scref_loop.py --break series

with four ngspice processes at once, under a minute each, in run folders ``build/study/scref_loop/20261225-104025``, ``20261225-104134`` and ``20261225-104102``. The first two exit with 1, because of the cold corners, and the series run exits with 0. The script and ``cells/scref.py`` are not committed, so ``runner.checkout_commit`` gives 4a5d634-dirty for both. As run, their git blob ids are 4c2198f and 01c281b, and the study netlists are kept in each run folder. ``cells/bandgap.spice`` is that of 4a5d634. The logs of the ss_hot and of the cold corners carry the kit's vmax warnings for the bandgap's R1 units. Their number differs between decks with the same DC circuit, so they come from the operating-point iterations, and we did not trace them further.

Results
-------

Ca and the equivalent resistance at each corner:

====================  ==========  ==========  ===============
Corner                Ca          Cx drawn    1 / (2 Ca Fref)
====================  ==========  ==========  ===============
tt                    0.95048 pF  20.0518 pF  52.605 kohm
ss_hot                1.04432 pF  22.0569 pF  47.878 kohm
ff_cold               0.85683 pF  18.0506 pF  58.355 kohm
ss_cold_fastpassives  0.85683 pF  18.0506 pF  58.355 kohm
ff_hot_slowpassives   1.04432 pF  22.0569 pF  47.878 kohm
====================  ==========  ==========  ===============

The loop with M5's gates on the AC source alone:

====================  ====  =======  ===============  ==================  ==================  ============  ========  ======  =======
Corner                Cx    DC gain  Crossover (kHz)  Phase margin (deg)  Gain margin         X - VBG (mV)  TAIL (V)  G5 (V)  Verdict
====================  ====  =======  ===============  ==================  ==================  ============  ========  ======  =======
tt                    90%   51.1 dB  183.2            51.6                17.5 dB at 700 kHz  -0.38         0.251     0.694   pass
tt                    100%  51.1 dB  175.4            49.9                18.0 dB at 684 kHz  -0.38         0.251     0.694   pass
tt                    110%  51.1 dB  168.5            48.4                18.4 dB at 670 kHz  -0.38         0.251     0.694   pass
ss_hot                90%   46.5 dB  114.7            65.1                20.7 dB at 632 kHz  -0.89         0.263     0.553   pass
ss_hot                100%  46.5 dB  111.3            63.1                21.1 dB at 616 kHz  -0.89         0.263     0.553   pass
ss_hot                110%  46.5 dB  108.1            61.2                21.6 dB at 603 kHz  -0.89         0.263     0.553   pass
ff_cold               90%   54.5 dB  257.0            40.2                14.6 dB at 748 kHz  -0.11         0.255     0.858   fail
ff_cold               100%  54.5 dB  244.5            39.0                15.1 dB at 730 kHz  -0.11         0.255     0.858   fail
ff_cold               110%  54.5 dB  233.6            37.9                15.6 dB at 715 kHz  -0.11         0.255     0.858   fail
ss_cold_fastpassives  90%   52.9 dB  246.2            42.3                15.6 dB at 776 kHz  -0.03         0.205     0.521   fail
ss_cold_fastpassives  100%  52.9 dB  234.5            41.0                16.1 dB at 758 kHz  -0.03         0.205     0.521   fail
ss_cold_fastpassives  110%  52.9 dB  224.2            39.8                16.6 dB at 743 kHz  -0.03         0.205     0.521   fail
ff_hot_slowpassives   90%   45.4 dB  121.2            63.5                19.8 dB at 615 kHz  -1.41         0.309     0.656   pass
ff_hot_slowpassives   100%  45.4 dB  117.4            61.5                20.3 dB at 600 kHz  -1.41         0.309     0.656   pass
ff_hot_slowpassives   110%  45.4 dB  113.8            59.6                20.7 dB at 587 kHz  -1.41         0.309     0.656   pass
====================  ====  =======  ===============  ==================  ==================  ============  ========  ======  =======

The three breaks at the drawn Cx:

====================  ==========================  ==========================  ==========================
Corner                Gates on the source         Double injection            Source in series
====================  ==========================  ==========================  ==========================
tt                    175.4 kHz, 49.9 deg         174.7 kHz, 49.8 deg         152.5 kHz, 61.6 deg
ss_hot                111.3 kHz, 63.1 deg         110.8 kHz, 62.9 deg         99.6 kHz, 75.3 deg
ff_cold               244.5 kHz, 39.0 deg         243.7 kHz, 38.9 deg         209.0 kHz, 49.2 deg
ss_cold_fastpassives  234.5 kHz, 41.0 deg         233.7 kHz, 40.9 deg         201.7 kHz, 51.2 deg
ff_hot_slowpassives   117.4 kHz, 61.5 deg         116.8 kHz, 61.3 deg         104.3 kHz, 74.0 deg
====================  ==========================  ==========================  ==========================

The least phase margin is 37.9 degrees, at ff_cold with Cx at 110%. The cold corners fail at every Cx, and tt keeps only 3.4 degrees above the limit with Cx 10% high. The phase always crosses -180 degrees between 587 and 776 kHz, with 14.6 to 21.6 dB of gain margin.

Over all fifteen cases the double injection agrees with the gates on the source to 0.2 degrees of margin and 0.5% of crossover, so the dummy with its drain on X stands in for M5's gates. The source in series reads 9.6 to 12.9 degrees more margin and a crossover 10 to 15% lower, and it would pass every corner. Its extra term is the ratio of G5's impedance to that of M5's gates, which near the crossover is A2's output in parallel with Rz and Cc and with R5 and C3, against the gate capacitance alone.

The margin follows the distance between the crossover and the pole on X. RSC and Cx set that pole at Fref Ca / (pi Cx), 151 kHz at every corner from the formula, because Ca and Cx are both MIM and move together (the output conductance of M5 adds a little). The crossover follows A2 and M5 instead. It is 108 to 121 kHz at the hot corners, close to the pole, and 224 to 257 kHz at -40 C, where it lies 1.5 to 1.7 times above it. A larger Cx lowers the pole more than the crossover, so each 10% more Cx costs 1.1 to 2.0 degrees. Cx is therefore not what sets the dominant pole, which lies on G5. At tt the phase passes -45 degrees between 630 and 670 Hz.

X sits 0.03 to 1.41 mV below VBG, the least at the cold corners and the most at ff_hot_slowpassives. TAIL is 0.205 to 0.309 V and G5 0.521 to 0.858 V. Cx does not move the operating point.

Not covered
-----------

The loop was simulated on the schematic only, at the five corners of the scref table, with typical models and no mismatch. The sixth corner of the runner, ss_cold_slowpassives, was not run. The SC resistors were replaced by their mean conductance, so the sampling of X, the term e and the charge of the switches are not in the loop, and no transient of the switched circuit was run here. Its gate ripple is measured by the iref bench and is not claimed here. Cx was run only at 90, 100 and 110% of its drawn value. The bandgap's own loop sits inside the deck but was not studied here. No extracted netlist was run. We did not work out a change of Rz, Cc or A2 that would bring the cold corners to 45 degrees.
