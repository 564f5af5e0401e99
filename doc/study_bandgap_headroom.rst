Headroom of A1 and the bandgap sources
======================================

A1's inputs sit at Vbe1, which runs from 0.43 V at ss_hot to 0.69 V at the -40 C corners. Below the inputs, the tail device XMT_1 needs its drain-source voltage when the inputs are lowest, and above them, the self-cascoded input pair and the PMOS loads share what is left of 1.08 V when the inputs are highest (sukprim design review, finding R3-3). The PMOS sources and their cascodes share the gap between VDD and A, B or VBG in the same way. On the netlist of commit 3101e02, every device that must be saturated is saturated at ss_hot, where the tail has the least margin at 16 mV. At ss_cold_fastpassives the top devices of A1's self-cascodes, XMA1C and XMA2C, are 26 mV and 25 mV into triode, so that corner fails the check. Every other device there is saturated, the sources by 42 mV and the tail by 234 mV.

What is checked
---------------

The script ``benches/study/bandgap_headroom.py`` reads ``cells/bandgap.spice`` at run time and picks the devices by instance name:

===============  ============================================  ==================
Role             Instances                                     Must be saturated
===============  ============================================  ==================
tail             XMT, XMT_*                                    yes
input, bottom    XMA1, XMA2, or XMA1_*a, XMA2_*a               no
input, top       XMA1C, XMA2C                                  yes
load             XML1, XML2, or XML1_*a, XML2_*a               yes
source           XM1_*, XM2_*, XM3_*, or XM1_*_*a and so on    yes
cascode          XM1C, XM2C, XM3C                              yes
===============  ============================================  ==================

The bottom device of a self-cascode may run in triode by design. It then works as a degeneration under the top device, which sets the output resistance and must stay saturated. Every other role carries a current that must not depend on its drain voltage.

Where a device is drawn as chains of fingers in series (bandgap design notes, section Drawn devices), the script judges the drain-end finger of each chain, the one whose name ends in a. The fingers below it sit in triode, as the source end of one long channel would, and in the square law the top finger's Vds - Vdsat equals that of the whole chain, body effect aside. The run reported below is on the netlist from before the chains.

For each device the drain-source voltage (source-drain for the PMOS devices) is taken from the node voltages of one operating point. The saturation voltage Vdsat is the PSP model's own ``vdss``, which ngspice reads from the OSDI device (for the tail, ``@n.xbg.xmt_1.nsg13_lv_nmos[vdss]``). So the 4 nVT rule of thumb is not needed. As a check on the node names, the script also reads the model's ``vds`` and refuses a device whose value differs from the node voltages by more than 1 mV.

The deck is an operating point of the bandgap subckt at the corner's vdd, with the nodeset and ``option klu rshunt=1e12 gmin=1e-11`` of ``benches/bandgap.sp``. The script refuses an operating point with less than 20 mV across R1 (the diodes-off state), a value ngspice did not print and an ngspice error. It judges ss_hot and ss_cold_fastpassives and prints the other three corners for reference. It exits with 1 when a corner can't run or a device that must be saturated has Vds at or below Vdsat at a judged corner.

The run below is ``python3 benches/study/bandgap_headroom.py`` with the script of commit 19ba729 on ``cells/bandgap.spice`` of commit 3101e02, typical models of each corner without mismatch, ngspice-45, one thread a run and two runs at a time (run folder ``build/study/bandgap_headroom/20261224-071146``, exit 1).

Operating points
----------------

====================  =======  =======  =======  =======  =======  =======  =======  ========
Corner                VDD      A        TAIL     D1       N1       PBIAS    DM1      VBG
====================  =======  =======  =======  =======  =======  =======  =======  ========
tt                    1.20 V   0.582 V  0.295 V  0.457 V  0.686 V  0.688 V  0.957 V  0.5993 V
ss_hot                1.08 V   0.427 V  0.185 V  0.386 V  0.572 V  0.570 V  0.802 V  0.6051 V
ff_cold               1.32 V   0.685 V  0.380 V  0.523 V  0.828 V  0.835 V  1.092 V  0.5971 V
ss_cold_fastpassives  1.08 V   0.685 V  0.340 V  0.438 V  0.497 V  0.498 V  0.877 V  0.5983 V
ff_hot_slowpassives   1.08 V   0.427 V  0.219 V  0.461 V  0.667 V  0.672 V  0.783 V  0.6034 V
====================  =======  =======  =======  =======  =======  =======  =======  ========

The two units of each source share their nodes and agree to within 1 mV, so each pair is one row in the tables below.

ss_hot (ss, 125 C, 1.08 V):

============  =============  ===========  ======  ======  ===========  =========
Device        Role           Terminals    Vds     Vdsat   Vds - Vdsat  State
============  =============  ===========  ======  ======  ===========  =========
XMT_1         tail           TAIL - VSS   185 mV  169 mV  +16 mV       saturated
XMA1          input, bottom  D1 - TAIL    201 mV  201 mV  +0 mV        saturated
XMA2          input, bottom  D2 - TAIL    201 mV  201 mV  +0 mV        saturated
XMA1C         input, top     N1 - D1      185 mV  141 mV  +45 mV       saturated
XMA2C         input, top     PBIAS - D2   184 mV  141 mV  +43 mV       saturated
XML1          load           VDD - N1     508 mV  218 mV  +291 mV      saturated
XML2          load           VDD - PBIAS  510 mV  218 mV  +293 mV      saturated
XM1_1, XM1_2  source         VDD - DM1    278 mV  218 mV  +60 mV       saturated
XM2_1, XM2_2  source         VDD - DM2    278 mV  218 mV  +60 mV       saturated
XM3_1, XM3_2  source         VDD - DM3    277 mV  218 mV  +59 mV       saturated
XM1C          cascode        DM1 - A      375 mV  159 mV  +215 mV      saturated
XM2C          cascode        DM2 - B      375 mV  159 mV  +216 mV      saturated
XM3C          cascode        DM3 - VBG    198 mV  160 mV  +38 mV       saturated
============  =============  ===========  ======  ======  ===========  =========

ss_cold_fastpassives (ss MOS, bcs passives, -40 C, 1.08 V):

============  =============  ===========  ======  ======  ===========  ===============
Device        Role           Terminals    Vds     Vdsat   Vds - Vdsat  State
============  =============  ===========  ======  ======  ===========  ===============
XMT_1         tail           TAIL - VSS   340 mV  106 mV  +234 mV      saturated
XMA1          input, bottom  D1 - TAIL    98 mV   134 mV  -36 mV       triode, allowed
XMA2          input, bottom  D2 - TAIL    98 mV   134 mV  -36 mV       triode, allowed
XMA1C         input, top     N1 - D1      59 mV   85 mV   -26 mV       triode
XMA2C         input, top     PBIAS - D2   60 mV   85 mV   -25 mV       triode
XML1          load           VDD - N1     583 mV  162 mV  +421 mV      saturated
XML2          load           VDD - PBIAS  582 mV  162 mV  +420 mV      saturated
XM1_1, XM1_2  source         VDD - DM1    203 mV  160 mV  +42 mV       saturated
XM2_1, XM2_2  source         VDD - DM2    203 mV  160 mV  +42 mV       saturated
XM3_1, XM3_2  source         VDD - DM3    204 mV  160 mV  +43 mV       saturated
XM1C          cascode        DM1 - A      192 mV  106 mV  +86 mV       saturated
XM2C          cascode        DM2 - B      192 mV  106 mV  +86 mV       saturated
XM3C          cascode        DM3 - VBG    278 mV  105 mV  +173 mV      saturated
============  =============  ===========  ======  ======  ===========  ===============

tt (27 C, 1.2 V), for reference:

============  =============  ===========  ======  ======  ===========  =========
Device        Role           Terminals    Vds     Vdsat   Vds - Vdsat  State
============  =============  ===========  ======  ======  ===========  =========
XMT_1         tail           TAIL - VSS   295 mV  130 mV  +165 mV      saturated
XMA1          input, bottom  D1 - TAIL    162 mV  158 mV  +4 mV        saturated
XMA2          input, bottom  D2 - TAIL    163 mV  158 mV  +4 mV        saturated
XMA1C         input, top     N1 - D1      228 mV  109 mV  +119 mV      saturated
XMA2C         input, top     PBIAS - D2   231 mV  109 mV  +122 mV      saturated
XML1          load           VDD - N1     514 mV  185 mV  +330 mV      saturated
XML2          load           VDD - PBIAS  512 mV  185 mV  +327 mV      saturated
XM1_1, XM1_2  source         VDD - DM1    243 mV  182 mV  +61 mV       saturated
XM2_1, XM2_2  source         VDD - DM2    243 mV  182 mV  +61 mV       saturated
XM3_1, XM3_2  source         VDD - DM3    243 mV  182 mV  +61 mV       saturated
XM1C          cascode        DM1 - A      375 mV  127 mV  +248 mV      saturated
XM2C          cascode        DM2 - B      375 mV  127 mV  +249 mV      saturated
XM3C          cascode        DM3 - VBG    358 mV  127 mV  +231 mV      saturated
============  =============  ===========  ======  ======  ===========  =========

ff_cold (ff, -40 C, 1.32 V), for reference:

============  =============  ===========  ======  ======  ===========  =========
Device        Role           Terminals    Vds     Vdsat   Vds - Vdsat  State
============  =============  ===========  ======  ======  ===========  =========
XMT_1         tail           TAIL - VSS   380 mV  106 mV  +274 mV      saturated
XMA1          input, bottom  D1 - TAIL    142 mV  131 mV  +11 mV       saturated
XMA2          input, bottom  D2 - TAIL    143 mV  131 mV  +11 mV       saturated
XMA1C         input, top     N1 - D1      306 mV  87 mV   +219 mV      saturated
XMA2C         input, top     PBIAS - D2   312 mV  87 mV   +225 mV      saturated
XML1          load           VDD - N1     492 mV  164 mV  +328 mV      saturated
XML2          load           VDD - PBIAS  485 mV  164 mV  +322 mV      saturated
XM1_1, XM1_2  source         VDD - DM1    228 mV  158 mV  +70 mV       saturated
XM2_1, XM2_2  source         VDD - DM2    228 mV  158 mV  +70 mV       saturated
XM3_1, XM3_2  source         VDD - DM3    229 mV  158 mV  +70 mV       saturated
XM1C          cascode        DM1 - A      407 mV  105 mV  +302 mV      saturated
XM2C          cascode        DM2 - B      407 mV  105 mV  +302 mV      saturated
XM3C          cascode        DM3 - VBG    494 mV  105 mV  +389 mV      saturated
============  =============  ===========  ======  ======  ===========  =========

ff_hot_slowpassives (ff MOS, wcs passives, 125 C, 1.08 V), for reference:

============  =============  ===========  ======  ======  ===========  =========
Device        Role           Terminals    Vds     Vdsat   Vds - Vdsat  State
============  =============  ===========  ======  ======  ===========  =========
XMT_1         tail           TAIL - VSS   219 mV  169 mV  +50 mV       saturated
XMA1          input, bottom  D1 - TAIL    242 mV  200 mV  +42 mV       saturated
XMA2          input, bottom  D2 - TAIL    243 mV  201 mV  +42 mV       saturated
XMA1C         input, top     N1 - D1      206 mV  142 mV  +64 mV       saturated
XMA2C         input, top     PBIAS - D2   210 mV  142 mV  +68 mV       saturated
XML1          load           VDD - N1     413 mV  216 mV  +197 mV      saturated
XML2          load           VDD - PBIAS  408 mV  216 mV  +192 mV      saturated
XM1_1, XM1_2  source         VDD - DM1    297 mV  213 mV  +85 mV       saturated
XM2_1, XM2_2  source         VDD - DM2    297 mV  213 mV  +85 mV       saturated
XM3_1, XM3_2  source         VDD - DM3    296 mV  213 mV  +84 mV       saturated
XM1C          cascode        DM1 - A      355 mV  158 mV  +197 mV      saturated
XM2C          cascode        DM2 - B      356 mV  158 mV  +198 mV      saturated
XM3C          cascode        DM3 - VBG    180 mV  158 mV  +22 mV       saturated
============  =============  ===========  ======  ======  ===========  =========

The final netlist
-----------------

The sizing that signoff runs (commit 6c561ff) differs from 3101e02 only in R3, and the decks now use ``option klu rshunt=1e14 reltol=1e-5``. ``python3 benches/study/bandgap_headroom.py`` at commit 4b5f3c7 gives the same verdicts: every device that must be saturated is at ss_hot, with the tail least at 16 mV, and at ss_cold_fastpassives the self-cascode tops XMA1C and XMA2C are 26 mV into triode, so the script exits with 1. This is a listed miss of the study, named in the bandgap notes. A 40 by 2 um top (two fingers) brought it to 20 mV in a probe and was not kept. A wider tail with a longer pair put the PMOS sources into triode through the cascode bias, which takes its current from the tail's diode.

Verdict
-------

At ss_hot, where the inputs sit lowest (A = 0.427 V), every device that must be saturated is. The tail has the least margin, 16 mV (185 mV against a Vdsat of 169 mV), and the sukprim architecture's figure of about 90 mV out of triode (section Bandgap core) is not reached. M3's cascode follows with 38 mV, because VBG sits 0.18 V above A and B at the hot corners and leaves it less than the other two cascodes, then the self-cascode tops with 43 to 45 mV and the sources with 59 to 60 mV. The bottom devices XMA1 and XMA2 sit at the edge of saturation (Vds - Vdsat of 0.2 mV and 0.1 mV).

At ss_cold_fastpassives, where the inputs sit highest (A = 0.685 V), the loads take 583 mV of the 1.08 V, because 8 by 20 um PMOS at half the tail current need a large source-gate voltage at ss and -40 C. That leaves N1 at 0.497 V, only 157 mV above TAIL (0.340 V) for both devices of each self-cascode. The bottom devices take 98 mV and are 36 mV into triode, which their role allows. The top devices are left with 59 and 60 mV against a Vdsat of 85 mV, which fails. The sources keep 42 mV, their cascodes 86 mV and the tail 234 mV.

====================  ===================================================  ===================================
Corner                Out of triode, least margins                         In triode
====================  ===================================================  ===================================
ss_hot                every device, XMT_1 by 16 mV, XM3C by 38 mV          none
ss_cold_fastpassives  every other device, XM1 and XM2 units by 42 mV       XMA1C by 26 mV and XMA2C by 25 mV
                                                                           (must not be), XMA1 and XMA2 by
                                                                           36 mV (allowed)
====================  ===================================================  ===================================

Of the reference corners, ff_hot_slowpassives comes closest, with M3's cascode at 22 mV. At tt and ff_cold every device keeps 61 mV or more, apart from the bottom devices at 4 and 11 mV.

To see what a negative margin means for a top device, a lone 80 by 1 um (ng = 4) sg13_lv_nmos was swept in a separate run at ss and -40 C, with its gate and source at XMA1C's operating-point voltages (0.685 V and 0.438 V). Its gds/Id falls to a floor of about 1.55 per V from a Vds of about 110 mV on. At 62 mV it is 3.8 per V and at 82 mV, near the model's Vdsat, 2.1 per V. So at ss_cold_fastpassives the top devices have about 2.5 times their saturated output conductance, and they cascode the pair that much less. The loop study still finds 64.6 dB of DC loop gain at this corner, the most of the five, so we can't point to a loss in that figure. The offset and the line and drift figures at this corner were not looked at here.

Not covered
-----------

The check uses one operating point per corner at the corner's own temperature and supply, with typical models and no mismatch. It does not follow the temperature sweep of the drift row, which takes ss_hot's models and supply down to -40 C, nor the supply sweep of the line row or the start-up. The start-up devices, XM4, XMB, XMKB and XMKS are not checked. Nothing here changes a signoff row, and no fix is tried, since the sizing belongs to ``cells/bandgap.py``.
