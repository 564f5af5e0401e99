Start-up of the bandgap with A1's offset forced
===============================================

The Banba core has a second operating point with both diodes off. There R2A and R2B alone hold A and B equal, and A1 sees only its own offset (sukprim architecture, section Bandgap core). An offset of the adverse sign drives PBIAS up in that state and holds the core off, unless the start-up keeps pulling until Q1 conducts. On the netlist of commit 3101e02 we force A1's offset to plus and minus 4 sigma (1.120 mV) at both -40 C corners. The core starts in every run, settles by 18.4 us at ff_cold and 17.5 us at ss_cold_fastpassives, and ends within 0.073% of the operating point with the same offset. A second run at plus and minus 10 mV starts at both signs at ss_cold_fastpassives and at +10 mV at ff_cold. At ff_cold with -10 mV it fails, because the core and the start-up fall into a relaxation oscillation in which VBG never settles.

Bench and runs
--------------

The script ``benches/study/bandgap_startup_offset.py`` copies ``cells/bandgap.spice`` into the run folder. In the copy, the gates of XMA2 and XMA2C are moved from A to a new node AOFF, and a source VOS from AOFF to A (positive at AOFF) is placed inside the subckt. The source exists only in the study copy, never in ``cells/``. A1 then balances with V(B) minus V(A) equal to VOS plus its own systematic offset. A negative VOS is the adverse sign. With both diodes off, B equals A, so A1 sees B minus AOFF = -VOS above zero and raises PBIAS, which turns M1, M2 and M3 further off.

Each point runs two decks on the same study netlist, with typical models and no mismatch:

* ``benches/study/bandgap_startup_offset.sp`` ramps the supply from 0 V to the corner's vdd in 10 us with no initial conditions and runs for 60 us in 20 ns steps with KLU, as ``benches/bandgap_startup.sp`` does. It prints the settled VBG (the mean over 50 to 60 us) and the settle time (the last sampled time at which VBG lies more than 1% from the settled value). The signoff bench has not changed since 143a1b4, so the study copy needed no change. It prints its meas results with their windows on the same line, which runner.parse rejects, so the study carries its own copy of the measurement.
* ``benches/study/bandgap_startup_offset_op.sp`` takes the operating point at the corner's vdd and prints VBG and V(B) minus V(A). It now has the nodeset on VBG and PBIAS and the ``option klu rshunt=1e12 gmin=1e-11`` of ``benches/bandgap.sp``. Without them the operating point did not converge at ss_cold_fastpassives with VOS = 0, and with the nodeset alone it did not converge at ff_cold with plus or minus 10 mV. The options raise VBG by about 0.4 mV against a run without them, and the transient has neither, so the difference column below carries about -0.07% that belongs to the options.

A run passes when the op VBG is above 0.5 V (the working point, not the diodes-off state), the settled VBG lies within 0.5% of the op VBG, and the settle time is below 20 us. The runs with VOS = 0 are judged the same way. The script exits with 1 if any run fails or cannot run.

The offset sigma of 0.2801 mV is the A1-only figure of the bandgap budget study (``benches/study/bandgap_budget.py``, ss_cold_fastpassives, seeds 1 to 30, netlist 3101e02). It is the script's default and can be changed with ``--sigma-mv``.

Two runs were made with the script of commit 64adf92 on ``cells/bandgap.spice`` of commit 3101e02:

* ``python3 benches/study/bandgap_startup_offset.py`` (plus and minus 4 sigma), run folder ``build/study/bandgap_startup_offset/20261224-070555``, exit 0.
* ``python3 benches/study/bandgap_startup_offset.py --sigma-mv 2.5`` (plus and minus 10 mV), run folder ``build/study/bandgap_startup_offset/20261224-070637``, exit 1.

Results
-------

Plus and minus 4 sigma of 0.2801 mV:

====================  =====  =========  ===========  =========  ===========  ==========  ========  =======
Corner                Sigma  VOS        B - A at op  op VBG     Settled VBG  Difference  Settle    Verdict
====================  =====  =========  ===========  =========  ===========  ==========  ========  =======
ff_cold               -4     -1.120 mV  -1.430 mV    0.59036 V  0.58993 V    -0.073%     18.38 us  pass
ff_cold               +0     +0.000 mV  -0.310 mV    0.59709 V  0.59667 V    -0.071%     18.42 us  pass
ff_cold               +4     +1.120 mV  +0.810 mV    0.60379 V  0.60338 V    -0.068%     18.32 us  pass
ss_cold_fastpassives  -4     -1.120 mV  -1.219 mV    0.59161 V  0.59118 V    -0.072%     17.49 us  pass
ss_cold_fastpassives  +0     +0.000 mV  -0.098 mV    0.59835 V  0.59793 V    -0.070%     17.45 us  pass
ss_cold_fastpassives  +4     +1.120 mV  +1.024 mV    0.60505 V  0.60465 V    -0.067%     17.41 us  pass
====================  =====  =========  ===========  =========  ===========  ==========  ========  =======

Plus and minus 10 mV (``--sigma-mv 2.5``):

====================  =====  ==========  ===========  =========  ===========  ==========  ========  =======
Corner                Sigma  VOS         B - A at op  op VBG     Settled VBG  Difference  Settle    Verdict
====================  =====  ==========  ===========  =========  ===========  ==========  ========  =======
ff_cold               -4     -10.000 mV  -10.303 mV   0.53550 V  0.77624 V    +44.957%    60.00 us  fail
ff_cold               +0     +0.000 mV   -0.310 mV    0.59709 V  0.59667 V    -0.071%     18.42 us  pass
ff_cold               +4     +10.000 mV  +9.683 mV    0.65605 V  0.65571 V    -0.052%     18.49 us  pass
ss_cold_fastpassives  -4     -10.000 mV  -10.104 mV   0.53675 V  0.53618 V    -0.106%     18.23 us  pass
ss_cold_fastpassives  +0     +0.000 mV   -0.098 mV    0.59835 V  0.59793 V    -0.070%     17.45 us  pass
ss_cold_fastpassives  +4     +10.000 mV  +9.922 mV    0.65741 V  0.65708 V    -0.051%     17.29 us  pass
====================  =====  ==========  ===========  =========  ===========  ==========  ========  =======

The offset hardly moves the start-up any more. Within plus and minus 4 sigma the settle time changes by 0.1 us at most, and at -10 mV by 0.8 us at ss_cold_fastpassives. The settle times themselves are 17.3 to 18.5 us, against 12.0 to 15.8 us on the netlist of 143a1b4, so the slowest run keeps 1.5 us to the 20 us limit. With no offset forced, A1 balances at -0.310 mV at ff_cold and -0.098 mV at ss_cold_fastpassives. That systematic offset lies on the adverse side and adds to the forced one.

The failing run at ff_cold and -10 mV
-------------------------------------

The start-up senses Q1's current with the XQS units (base on A), mirrors it through XMS1 and XMS2 against the small pull-down XMS3 on node S, and fires the kick (XMS6 and XMS7, which pull PBIAS and VC down) while SB is high. At the working point S must stay high. Separate operating points of the same study netlist at ff_cold, with the nodeset and options above and S printed, give:

=======  =========  =======  ========
VOS      op VBG     V(A)     V(S)
=======  =========  =======  ========
0 mV     0.59709 V  0.6850   1.274 V
-4 mV    0.57290 V  0.6826   1.262 V
-6 mV    0.56061 V  0.6812   1.249 V
-8 mV    0.54816 V  0.6798   1.190 V
-10 mV   0.53550 V  0.6782   0.815 V
=======  =========  =======  ========

At -10 mV the core current is 10% below nominal, Q1's Vbe is 6.8 mV lower, and the sense current falls so far that S has dropped from 1.27 V to 0.815 V. SB is still low in this operating point, but S is close enough to the switching point of the XMS4 and XMS5 inverter that the transient does not hold the working point. A separate run of the same transient deck for 200 us shows VBG swinging between 0.42 and 1.16 V with a period of 3.1 us for the whole run. In each period the kick fires for about 0.3 us, VBG overshoots to 1.16 V, A1 pulls PBIAS back up, VBG falls through the working point to about 0.48 V, S drops and the kick fires again. The same offset at ss_cold_fastpassives settles normally.

An offset of -10 mV is 36 sigma of A1's offset, so A1's mismatch alone will not reach it. The point where the start-up lets go lies between -8 and -10 mV at ff_cold, and the mismatch of the start-up's own devices (XQS, XMS1 to XMS3) moves that point, which this study does not cover.

Hand comparison
---------------

VBG should follow the offset with the gain of about 6.0 from the budget study (R3/(Z_B - Z_A), sukprim design review, finding R3-1). From -4 to +4 sigma, the op VBG moves by 13.43 mV for 2.240 mV of B minus A at ff_cold (6.00), and by 13.44 mV for 2.243 mV at ss_cold_fastpassives (5.99). A 4 sigma offset alone therefore moves VBG by about 1.1%. At ss_cold_fastpassives the settled VBG of the -4 sigma run (0.5912 V) lies 1.2 mV above the 0.590 V floor that each cold mismatch sample must meet.

The final netlist
-----------------

``python3 benches/study/bandgap_startup_offset.py`` at commit 4b5f3c7, whose netlist is that of 6c561ff (R3 of 116 units against 115.75), with the same offset sigma of 0.2801 mV. All six runs pass:

====================  =====  =========  =========  ===========  ========
Corner                Sigma  VOS        op VBG     Settled VBG  Settle
====================  =====  =========  =========  ===========  ========
ff_cold               -4     -1.120 mV  0.59120 V  0.59120 V    18.36 us
ff_cold               0      0          0.59796 V  0.59796 V    18.34 us
ff_cold               +4     +1.120 mV  0.60469 V  0.60468 V    18.43 us
ss_cold_fastpassives  -4     -1.120 mV  0.59246 V  0.59246 V    17.51 us
ss_cold_fastpassives  0      0          0.59922 V  0.59922 V    17.45 us
ss_cold_fastpassives  +4     +1.120 mV  0.60595 V  0.60595 V    17.41 us
====================  =====  =========  =========  ===========  ========

The +/-10 mV runs were not repeated on this netlist.

Not covered
-----------

Only the two -40 C corners were run, with typical models and no mismatch draw, one 10 us supply ramp and no other temperature. The offset at which the core stays off was not searched for. The release point of the start-up was located only at ff_cold and only against A1's offset, not against the mismatch of the sense devices. The signoff start-up rows (startup_time, startup_vbg, startup_tail and the cold mismatch rows) are not part of this study.
