Start-up of the bandgap with A1's offset forced
===============================================

The Banba core has a second operating point with both diodes off. There R2A and R2B alone hold A and B equal, and A1 sees only its own offset (sukprim architecture, section Bandgap core). An offset of the adverse sign drives PBIAS up in that state and holds the core off, unless the start-up keeps pulling until Q1 conducts. We force A1's offset to plus and minus 4 sigma (1.891 mV) at both -40 C corners. The core starts in every run, settles by 12.3 us at ff_cold and 15.0 us at ss_cold_fastpassives, and ends within 0.001% of the operating point with the same offset. A second run at plus and minus 10 mV starts as well.

Bench and runs
--------------

The script ``benches/study/bandgap_startup_offset.py`` copies ``cells/bandgap.spice`` into the run folder. In the copy, the gates of XMA2 and XMA2C are moved from A to a new node AOFF, and a source VOS from AOFF to A (positive at AOFF) is placed inside the subckt. The source exists only in the study copy, never in ``cells/``. A1 then balances with V(B) minus V(A) equal to VOS plus its own systematic offset. A negative VOS is the adverse sign. With both diodes off, B equals A, so A1 sees B minus AOFF = -VOS above zero and raises PBIAS, which turns M1, M2 and M3 further off.

Each point runs two decks on the same study netlist, with typical models and no mismatch:

* ``benches/study/bandgap_startup_offset.sp`` ramps the supply from 0 V to the corner's vdd in 10 us with no initial conditions and runs for 60 us in 20 ns steps, as ``benches/bandgap_startup.sp`` does. It prints the settled VBG (the mean over 50 to 60 us) and the settle time (the last sampled time at which VBG lies more than 1% from the settled value). The signoff bench prints its meas results with their windows on the same line, which runner.parse rejects, so the study carries its own copy of the measurement.
* ``benches/study/bandgap_startup_offset_op.sp`` takes the operating point at the corner's vdd and prints VBG and V(B) minus V(A).

A run passes when the op VBG is above 0.5 V (the working point, not the diodes-off state), the settled VBG lies within 0.5% of the op VBG, and the settle time is below 20 us. The runs with VOS = 0 are judged the same way. The script exits with 1 if any run fails or cannot run.

The offset sigma of 0.4728 mV is the A1-only figure of the bandgap budget study (``benches/study/bandgap_budget.py``, ss_cold_fastpassives, seeds 1 to 30, netlist 143a1b4). It is the script's default and can be changed with ``--sigma-mv``.

Two runs were made with the script of commit 6fedf4c on ``cells/bandgap.spice`` as last changed in 143a1b4: ``python3 benches/study/bandgap_startup_offset.py`` (plus and minus 4 sigma) and ``python3 benches/study/bandgap_startup_offset.py --sigma-mv 2.5`` (plus and minus 10 mV).

Results
-------

Plus and minus 4 sigma of 0.4728 mV:

====================  =====  =========  ===========  =========  ===========  ==========  ========  =======
Corner                Sigma  VOS        B - A at op  op VBG     Settled VBG  Difference  Settle    Verdict
====================  =====  =========  ===========  =========  ===========  ==========  ========  =======
ff_cold               -4     -1.891 mV  -2.232 mV    0.58527 V  0.58526 V    -0.000%     12.33 us  pass
ff_cold               +0     +0.000 mV  -0.342 mV    0.59646 V  0.59646 V    -0.000%     12.17 us  pass
ff_cold               +4     +1.891 mV  +1.548 mV    0.60756 V  0.60756 V    -0.000%     12.01 us  pass
ss_cold_fastpassives  -4     -1.891 mV  -2.029 mV    0.58690 V  0.58690 V    +0.000%     14.97 us  pass
ss_cold_fastpassives  +0     +0.000 mV  -0.141 mV    0.59807 V  0.59807 V    +0.000%     14.81 us  pass
ss_cold_fastpassives  +4     +1.891 mV  +1.747 mV    0.60915 V  0.60915 V    +0.000%     14.69 us  pass
====================  =====  =========  ===========  =========  ===========  ==========  ========  =======

Plus and minus 10 mV (``--sigma-mv 2.5``):

====================  =====  ==========  ===========  =========  ===========  ==========  ========  =======
Corner                Sigma  VOS         B - A at op  op VBG     Settled VBG  Difference  Settle    Verdict
====================  =====  ==========  ===========  =========  ===========  ==========  ========  =======
ff_cold               -4     -10.000 mV  -10.336 mV   0.53577 V  0.53577 V    -0.000%     13.27 us  pass
ff_cold               +0     +0.000 mV   -0.342 mV    0.59646 V  0.59646 V    -0.000%     12.17 us  pass
ff_cold               +4     +10.000 mV  +9.651 mV    0.65435 V  0.65435 V    -0.000%     11.47 us  pass
ss_cold_fastpassives  -4     -10.000 mV  -10.130 mV   0.53750 V  0.53750 V    +0.000%     15.81 us  pass
ss_cold_fastpassives  +0     +0.000 mV   -0.141 mV    0.59807 V  0.59807 V    +0.000%     14.81 us  pass
ss_cold_fastpassives  +4     +10.000 mV  +9.838 mV    0.65576 V  0.65576 V    +0.000%     14.25 us  pass
====================  =====  ==========  ===========  =========  ===========  ==========  ========  =======

The adverse offset delays the start-up by 0.16 us at -4 sigma and by 1.0 to 1.1 us at -10 mV against the run without an offset, and the slowest run (ss_cold_fastpassives at -10 mV) still settles 4.2 us inside the limit. With no offset forced, A1 balances at -0.342 mV at ff_cold and -0.141 mV at ss_cold_fastpassives. That systematic offset lies on the adverse side and adds to the forced one.

Hand comparison
---------------

VBG should follow the offset with the gain of about 5.9 from the budget study (sukprim design review, finding R3-1). From -4 to +4 sigma, VBG moves by 22.29 mV for 3.780 mV of B minus A at ff_cold (5.90), and by 22.25 mV for 3.776 mV at ss_cold_fastpassives (5.89). A 4 sigma offset alone therefore moves VBG by about 1.9%, so the op VBG of the -4 sigma runs (0.585 V and 0.587 V) lies below the 0.590 V floor that each cold mismatch sample must meet.

Not covered
-----------

Only the two -40 C corners were run, with typical models and no mismatch draw, one 10 us supply ramp and no other temperature. No offset beyond plus and minus 10 mV was run, so the offset at which the core stays off was not found. The signoff start-up rows (startup_time, startup_vbg, startup_tail and the cold mismatch rows) are not part of this study.
