Bandgap
=======

The bandgap of scref is a Banba current-summing reference that gives 0.600 V at VBG from a 1.08 to 1.32 V
supply, with about 10 uA. Two diode-connected npn13G2 groups at a 1:8 emitter ratio sit under cascoded PMOS
sources, op-amp A1 holds their tops equal, and a third source copies the branch current into R3. It is
signed off alone in ``signoff/bandgap.toml`` against the project's own rows, on its extracted netlist, at six
corners.

Circuit
-------

The schematic is ``cells/bandgap.spice``, typed out by ``cells/bandgap.py`` from the sizes at the top of that
script. Every npn, resistor and mirror unit is its own instance, and so is every finger of a device drawn as a
chain (section Drawn devices).

**Core.** Q1 is 25 npn13G2 units (Nx = 1) at node A. Q2 is 200 units at node QB, which hangs from node B
through R1. R2A and R2B tie A and B to VSS. M1, M2 and M3 are two 20/20 um PMOS units each, all gates on
PBIAS, and each has a 20/2 um cascode on top, with the gates on VC. With A held equal to B, each branch
carries

    I = nf VT ln(8) / R1 + Vbe1 / R2

and M3 drives the same current into R3, so VBG = R3 I. All resistors are rppd units of 1 by 3.865 um: R1 is 48
units, R2A and R2B are 402 each, and R3 is 232. The resistor array places units in point-symmetric pairs, so
every group needs an even count. The first sizing used 1 by 8 um units (R1 24, R2 201, R3 116), and two
3.865 um units with their heads equal one 8 um unit to 0.01%, so the currents and every ratio are unchanged.

**A1.** The input pair is a 12/60 um NMOS (XMA1 with its gate on B, XMA2 on A), each under an 80/1 um
self-cascode (eight fingers) with the same gate. The load is an 8/20 um PMOS mirror, with its diode on the B
side, so PBIAS rises with B - A. A 4/4 um NMOS tail takes its current from the diode XMB, which is fed by M4
(8/10 um, gate PBIAS). A1's current therefore follows the core, and A1 is dead while the core is off.

**Cascode bias.** VC is the gate of a 1/40 um PMOS diode from VDD, sunk by a 1/8 um NMOS from NB. This keeps
M1 to M3 saturated, by 30 mV at ss_cold_fastpassives, the least of the five corners of the headroom study
at 4ff03db.

**Start-up.** Nine npn units (Qs) share Q1's base and emitter, so they carry current only when Q1 does. A
0.5/2 um PMOS diode takes their collector current and an 8/2 um copy pulls node S up against a 0.15/50 um
NMOS that is always on. A 10/10 um PMOS (XMSC) has its gate on the diode's node CS and everything else on
VDD. While S is low, the inverter output SB is high and turns on four things:

* the kick, a stack of two 0.3/5 um NMOS from PBIAS to VSS;
* a 0.5/2 um NMOS that pulls VC down, so that the cascodes conduct early;
* the clamp switch XMS9 (0.5/1 um NMOS), which hangs the 10/4 um PMOS diode XMS8 from VDD onto PBIAS;
* the load tie XMS10 (0.5/1 um NMOS), which joins A1's load gate N1 to PBIAS.

When SB falls, a 0.5/1 um PMOS (XMS11) ties the clamp's node CL to VDD, so that the clamp neither floats nor
leaks into PBIAS. The diodes-off state carries no current in Q1 and so can never release the start-up. The
kick is long and stacked so that it leaks little at 125 C. A 1/1 um kick leaked enough to set 1.2 to 3.7 mV of
offset on A1 at 125 C.

The clamp and the load tie came with the sixth corner (section Start-up at the sixth corner). The kick alone
pulled PBIAS down until Qs conducted, which at -40 C happens only once A is near a diode drop, so PBIAS ran
past its working bias while the supply still rose and VBG overshot to about 0.97 V. While the clamp is on,
the kick's current is met by the diode, and PBIAS stops where the diode carries it. Each source then carries
about as much, since XMS8 (10/4 um, W/L 2.5) is close to a source (40/20 um, W/L 2). While the load tie is on, N1 follows
PBIAS, so that A1's mirror is balanced at the release instead of slewing down from near VDD.

Qs had three units and there was no XMSC until the layout was extracted. Two faults showed there that the
schematic never had. While the supply ramps, CS must follow it, and the current that charges CS's wiring
(about 55 fF to nets that stay low) flows through the diode. The copy multiplies it by 16 into S, which then
rose with the supply at ss_hot and ff_hot_slowpassives and kept the kick off until the ramp had ended
(20.4 us). XMSC now supplies that charge from VDD. At ff_cold, where Qs carries least and the pull-down is
strongest, S fell whenever VBG swung low after release, so the kick fired again and again and VBG never
settled. Three times as many Qs units fixed that, in the nine places of the sense array that were dummies.

Ports
-----

=====  ======  =================================================================
Port   Dir     Function
=====  ======  =================================================================
VDD    supply  1.08 to 1.32 V
VSS    supply  ground, substrate of every device
VBG    out     0.600 V, drives R3 only; any load adds to the current in R3
PBIAS  out     gate of M1 to M3, for the PMOS copies that scref hangs on it
=====  ======  =================================================================

Sizing
------

We sized for the slow, cold corner first (sukprim design review, finding R3-1). The first sizing used 16:128
npn units, uncascoded 10/10 um sources and a 10/20 um pair with 4/10 um loads. At ss_cold_fastpassives it
gave 0.662% sigma of VBG in 30 samples, against 0.6% (the bandgap budget study on netlist 143a1b4). Taken one
group at a time, A1 gave 0.466% and the npn array 0.431%.

Each step below came from a failing figure on the schematic:

* The first kick leaked into PBIAS when hot, so it became the long stack above.
* Drift had a hot-side rise and was first tuned with R2. The final R2 of 201 units of 8 um (402 of the
  present units) balances ff_cold (0.51%) against the hot corners (0.47%).
* A1 was made larger for its offset: 12/60 um pair, 8/20 um loads. This left it short of headroom at
  ss_cold_fastpassives and 1.08 V. PBIAS sits only 0.5 V above VSS there, while the pair's sources sit
  near 0.35 V. With the uncascoded sources, line reached 0.10 to 0.16% at the cold corners. Most of that
  came from M1 and M3 having different drain voltages (A against VBG), not from A1.
* The cascodes fixed line: it is now 0.022% at worst. The start-up needed the VC kick, because VC rises
  with the supply ramp and would otherwise keep the cascodes off until late.
* The sense copy and its pull-down were resized against two failures. With a weak pull-down, the PMOS
  copy's leakage holds S high at ff and 125 C during the ramp, so the kick comes late. With a strong
  pull-down, the undershoot after start-up at ff_cold fell below the release threshold and fired the
  kick again.
* Even with A1 larger, the budget did not close at 16:128: A1 came to about 0.28% and the npn array
  stayed at 0.43%. The array therefore moved to 25:200, one of the routes the sukprim architecture
  names (section Bandgap core). The npn share fell to 0.37% (hand figure 0.40%), with three sense units
  so that Qs still carries about an eighth of Q1's current.

A compensation capacitor on PBIAS was dropped. The six 20/20 um source gates already load PBIAS with about
20 pF, which makes it the dominant pole, and on the first sizing the loop study found 77 to 82 degrees
without it. Each source unit's gate leaks about 0.4 nA at tt into PBIAS, and A1 has to sink that.

Self-heating is turned off in every npn instance (``selft=0``). A unit dissipates under 0.1 uW, which is
about 1 mK through the model's thermal resistance. With self-heating on, the model's thermal node turned to
NaN in some operating-point iterations.

Drawn devices
-------------

The kit's PCell draws a MOS finger at most 10 um wide and 10 um long, and the generators refuse more. A longer
device is drawn as one PCell whose inner source/drain strips are left unconnected, so its fingers form a chain
in series from drain to source. A chain of s fingers of w by l stands for a device of w by s l, and p chains
in parallel make it p w wide. LVS merges parallel devices but never series ones, so the schematic carries
every finger of a chain as an instance of its own. The wide cascodes are ordinary devices with more fingers.

=========================  ===========  ===========================  =================================
Device                     Size         Chains                       Fingers
=========================  ===========  ===========================  =================================
M1 to M3, two units each   20/20 um     2 a unit                     2 of 10/10 um in series
M1C, M2C, M3C              20/2 um      none                         2 of 10/2 um (ng = 2)
MKB, cascode bias diode    1/40 um      1                            4 of 1/10 um in series
MA1, MA2, input pair       12/60 um     2                            6 of 6/10 um in series
MA1C, MA2C                 80/1 um      none                         8 of 10/1 um (ng = 8)
ML1, ML2, loads            8/20 um      1                            2 of 8/10 um in series
MS3, start-up pull-down    0.15/50 um   1                            5 of 0.15/10 um in series
=========================  ===========  ===========================  =================================

Chain c of XMA1 is XMA1_ca to XMA1_cf from the drain end, joined by the nodes ma1_c_1 to ma1_c_5, and the
sources follow the same pattern within each unit (XM1_2_1a is the drain-end finger of chain 1 of XM1_2). The
kick stack XMS6_1 and XMS6_2 was two instances already and stays so. ``tests/test_bandgap_netlist.py`` adds
the chains up to the sizes in the table and holds every finger to the PCell's limits.

To the model a chain is not the same device as one long channel. Every finger has its own source and drain
ends, and the input pair's chains need about 40 mV more gate voltage at ss_hot than one 12/60 um device
(headroom study, below).

Layout
------

.. figure:: figures/bandgap.png
   :width: 100%

   The cell bandgap as built by ``make layout`` (``doc/figures/layout_png.py``), 645.8 by 139.5 um.

``src/sukprim/bandgap.py`` draws the cell from the primitives, each in its own guard ring. The resistor array
(R1, R2A, R2B and R3 in two rows) runs across the top. The 25:200 npn array sits in the middle under R1's
ports, so that the QB and B wires in series with R1 stay short. To its left are the M1:M2:M3 mirror
(mirror_cc, 20/20 um units as chains, two rows) and a row of single PMOS devices (the cascodes, the cascode
bias, A1's loads, M4 and the start-up's PMOS). To its right are A1's input pair (pair_cc, 6/60 um chains), a
row of single NMOS devices and the start-up's 3 by 3 npn array. Every device row has its source and drain
rails above the devices and its gate rails below, on Metal2.

The blocks use Metal1 to Metal3 (the resistor array also has its port pads on Metal4). The block's wiring
(``src/sukprim/route.py``) gives every net a Metal5 track in a band over the npn array, and every pin rises on
a via stack to Metal4 and runs straight up or down to its track. A pin with another net's pad in its way
takes a short Metal5 dogleg first. B and QB have 1 um tracks, and their runs are as wide where they fit; over
the npn array's spines a run narrows to the usual 0.38 um, because the taller rows of the start-up mend moved
the band so that QB's track no longer crosses its own spine. The router checks every shape it draws against every shape of another net
and against notches within its own, and refuses a pin it can't land. A and B have neighbouring tracks. S has
the top track next to VSS, away from CS, SB and VDD, because it is held low by a weak pull-down while the
supply ramps. VBG and PBIAS run out to the right-hand edge, where the V-I converter will sit in scref, and the
four ports are labelled on their Metal5 tracks.

Rails of the device rows are as short as their taps allow. A first draw ran every rail across its whole row,
which put 84 fF between S and SB and 66 fF between S and CS, and the start-up then missed by up to 7 us at
ff_hot_slowpassives.

The area is 90,121 um2 (bounding box, signoff's bandgap.area_um2), against the stretch row of 12,000 um2. The
resistor array alone is 645.8 by 26.3 um and sets the width. The npn array sets the height of the lower blocks.

The cell passes drc, lvs and pex of ``signoff run signoff/bandgap.toml``, and the own checks (guard ring ring
by ring, latch-up, wide-metal spacing) of ``make check``. LVS matches every device of ``cells/bandgap.spice``;
the dummies of the arrays are shorted and dropped by the match.

Extraction is with capacitance only (``parasitics = "c"``). The issue that laid the cell out asked for the
wire resistance too, because wire in series with R1 moves VBG. A full run with "rc" (before this commit's
schematic change, the same layout) took about 80 s for each bench run against 23 s with "c", which would put
CI past its hour on two cores, and its line sweep at tt settled in the off state (line 3.97%, drift 88%) after
gmin and source stepping. At the four other corners VBG with and without the wire resistance agreed within
0.017% (ss_hot 0.60585 against 0.60582 V, ff_cold 0.59755 against 0.59764 V, ss_cold_fastpassives 0.59882
against 0.59893 V, ff_hot_slowpassives 0.60384 against 0.60374 V), which is 2% of the vbg_spread window.

``tests/test_bandgap_extracted.py`` extracts the cell with "rc" and compares the wiring capacitance on B and
QB with a hand estimate from the drawn metal and the kit's Magic coefficients (plate and fringe to substrate
and sidewall to neighbours within the halo). At commit 28bbb85, B reads 338.1 fF against 298.3 fF (1.13) and
QB 556.6 fF against 657.5 fF (0.85), and the test holds the ratio between 0.65 and 1.5, so a factor of 2
either way fails. Plate and fringe to substrate alone give 83.1 fF on B, a quarter of the figure, because B's
track and runs lie beside A's for their whole length. The junction and gate capacitances of the npn array and
of A1 are in the device models, not in the extracted netlist.

Results after extraction
------------------------

From ``signoff run signoff/bandgap.toml`` at commit 463d9bc (extracted netlist, capacitance only, six corners;
the spec check took 387 s on six cores). The run ends SIGNOFF PASS: drc, lvs, pex and every row hold. Room is
the distance to the nearer limit as a share of the window (or of the limit, for a row with a maximum only).

=====================  =====================  ==================================  ========  =================
Row                    Limit                  Extracted, worst                    Room      Status
=====================  =====================  ==================================  ========  =================
vbg_typ                0.598 to 0.602 V       0.59992 V (tt)                      48%       met
vbg_spread             0.595 to 0.607 V       0.60582 V (ss_hot)                  9.8%      met
drift                  at most 0.8%           0.570% (ff_cold)                    29%       met
line                   at most 0.1%           0.0217% (ff_hot_slowpassives)       78%       met
supply                 at most 12 uA          11.69 uA (ff_cold)                  2.6%      met
startup_time           at most 20 us          17.95 us (ss_hot and                10%       met
                                              ff_hot_slowpassives)
startup_vbg            0.595 to 0.607 V       0.60582 V (ss_hot)                  9.8%      met
startup_tail           at most 0.05%          1.1e-6% (tt)                        100%      met
sigma_cold             at most 0.6%           0.595% (30 samples)                 0.9%      met, see Mismatch
mismatch_startup_vbg   0.590 to 0.610 V       0.59180 to 0.60395 V (10 samples)   9.0%      met
mismatch_startup_time  at most 20 us          16.67 to 16.83 us (10 samples)      16%       met
sigma_typ (stretch)    at most 0.4%           0.708% (30 samples)                 -77%      missed
area (stretch)         at most 12,000 um2     90,121 um2                                    missed
=====================  =====================  ==================================  ========  =================

Corner by corner:

=====================  =========  ========  ========  =========  ===========  =========
Corner                 VBG        Supply    Line      Drift      Start-up     Tail
=====================  =========  ========  ========  =========  ===========  =========
tt                     0.59992 V  10.28 uA  0.0029%   0.224%     17.01 us     1.1e-6%
ss_hot                 0.60582 V  9.20 uA   0.0118%   0.466%     17.95 us     7.7e-7%
ff_cold                0.59764 V  11.69 uA  0.0026%   0.570%     14.13 us     5.4e-7%
ss_cold_fastpassives   0.59893 V  11.10 uA  0.0004%   0.239%     16.75 us     1.0e-6%
ff_hot_slowpassives    0.60374 V  9.37 uA   0.0217%   0.455%     17.95 us     4.8e-7%
ss_cold_slowpassives   0.60300 V  9.36 uA   0.0024%   0.466%     17.20 us     8.3e-7%
=====================  =========  ========  ========  =========  ===========  =========

ss_cold_slowpassives is the sixth corner: ss transistors and slow (wcs) resistors, capacitors and npn at 1.08 V
and -40 C, which the bandgap's limits gained for the sukprim design review's finding R4-7. Its drift equals
ss_hot's, because the temperature sweep runs at the same process, supply and passives.

Rows with less than 10% of their window left are supply (2.6%, ff_cold), vbg_spread and startup_vbg (9.8%,
ss_hot, 1.2 mV under the upper limit), mismatch_startup_vbg (9.0%, 1.8 mV over its lower limit in sample 10)
and sigma_cold (0.9%). The two mismatch rows had 24% and 43% at commit 28bbb85. The circuit change of this
commit does not move them: on the schematic, where the four new devices come last and so leave every other
instance's draw alone, VBG at tt agrees in every one of the first eight seeds to five digits before and after
(plain ngspice runs of ``benches/bandgap.sp``). The extracted netlist, however, lists its devices in another
order once the device rows changed, and the kit draws each instance's mismatch in netlist order, so signoff's
30 samples are a new draw of the same spread. The spread itself is measured on 200 samples in section Mismatch.
Every other row keeps the room it had at 28bbb85, and startup_time and mismatch_startup_time, which missed
there, now have 10% and 16%.

Start-up at the sixth corner
----------------------------

Before the mend, the extracted netlist of 3d1eb60 took 21.83 us at ss_cold_slowpassives and 20.09 us at
ss_cold_fastpassives (``signoff run`` with the six-corner limits). The kick pulled PBIAS down until Qs conducted,
which at -40 C needs A near a diode drop. By then VBG stood at about 0.97 V. A1 then slewed PBIAS up with its
own tail current, at about 25 mV/us, which is about 0.5 uA into the 20 pF of the source gates, and its load gate N1 had to come down
from near VDD first, so VBG fell through to about 0.47 V and rang out after 20 us. At the hot corners the loop
crosses unity near 41 kHz (loop study), so whatever error is left at the release decays with about 4 us.

Each change below was run in plain ngspice with signoff's corner models on the bgstart bench: on the schematic
of 3d1eb60 with the change typed in, and on the extracted netlist of 3d1eb60 with the new devices added to it
(without their own wiring). The figure is the slowest of the six corners.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Change
     - Schematic
     - Extracted
     - Outcome
   * - none
     - 20.69 us
     - 21.83 us
     - misses at ss_cold_slowpassives, and after extraction at both cold corners
   * - a 2/10 um PMOS copy of PBIAS into S, to release early
     - 19.77 us (ss_hot)
     - not run
     - releases too early when hot
   * - A1's tail three times its bias (12/4 um tail, 4/10 um M4)
     - no settled run
     - not run
     - both cold corners settle at VBG 1.03 V, ff_cold oscillates
   * - load tie alone
     - 19.13 us
     - 20.37 us
     - too slow at ss_cold_slowpassives
   * - load tie and an 8/10 um clamp with its gate on PBIAS
     - 16.75 us
     - 17.79 us
     - the clamp's gate leaks into PBIAS: drift 0.643% at ff_cold
   * - load tie, clamp and a kick set by 50 rppd units through two 1/2 um switches (commit e583140)
     - 15.51 us
     - 16.85 us
     - its switches leak at 125 C (below)
   * - load tie and a 10/5 um diode clamp with its reset
     - 16.65 us
     - 18.33 us
     - kept, at 10/4 um
   * - the same with a 10/4 um clamp (463d9bc)
     - 16.66 us
     - 17.87 us
     - signoff after extraction: 17.95 us

With the kick set by a resistor, the clamp level follows the resistor corner like the branch currents do,
which was the fastest start-up of the table. Its switches had to be short to stay small against the 50 units,
and at 125 C they leaked from PBIAS into the resistor. ``signoff run`` at e583140 read drift 1.09% at ff_cold
and 1.46% at ff_hot_slowpassives and a settled VBG of 0.6103 V at ff_hot_slowpassives (0.6037 V without it),
so the long, stacked kick of 0.3/5 um came back. A clamp whose gate stays on PBIAS after the release draws gate
current from PBIAS when hot, which moved VBG at ff_hot_slowpassives by 0.5 mV and drift at ff_cold from 0.590%
to 0.643%. The clamp is therefore a diode on its own node CL, joined to PBIAS only while SB is high, and reset
to VDD after. With the reset, the bandgap bench reads the same VBG and supply to five digits as without the new devices
at all six corners, and line and drift within 0.0003 points (schematic, plain ngspice).

The clamp's length sets how much current the sources carry at the release. At 10/3, 10/4, 10/5, 10/7 and 10/10
um the extracted netlist of 3d1eb60 with the devices added took 17.89, 17.87, 18.33, 19.58 and 19.81 us at its
slowest corner. The spread at ss_hot (14.25 us at 10/4 um against 18.33 us at 10/5 um) comes from where the
slow tail of the loop meets the 1% band, and the drawn cell reads 17.95 us there. Taken away one at a time on
the schematic with the resistor kick, the load tie is worth 2.1 us and the clamp 4.2 us at the slowest corner.

Results on the schematic
------------------------

From ``signoff run signoff/bandgap.toml`` at commit 4ff03db, before the layout existed, every row on the
schematic (the ROW/schematic items), with the devices drawn as chains and three Qs units without XMSC:

=====================  =====================  ==================================  =======================
Row                    Limit                  Schematic                           Status
=====================  =====================  ==================================  =======================
vbg_typ                0.598 to 0.602 V       0.59995 V (tt)                      met
vbg_spread             0.595 to 0.607 V       0.59761 (ff_cold) to 0.60602 V      met
                                              (ss_hot)
drift                  at most 0.8%           0.582% (ff_cold)                    met
line                   at most 0.1%           0.0220% (ff_hot_slowpassives)       met
supply                 at most 12 uA          11.47 uA (ff_cold)                  met
startup_time           at most 20 us          18.95 us (ss_hot)                   met
startup_vbg            0.595 to 0.607 V       0.59761 to 0.60602 V                met
startup_tail           at most 0.05%          1.7e-4% (ff_cold)                   met
sigma_cold             at most 0.6%           0.477% (30 samples)                 met, see Mismatch
mismatch_startup_vbg   0.590 to 0.610 V       0.59398 to 0.60329 V (10 samples)   met
mismatch_startup_time  at most 20 us          16.65 to 18.51 us (10 samples)      met
sigma_typ (stretch)    at most 0.4%           0.590% (30 samples)                 missed
area (stretch)         at most 12,000 um2     no layout                           not measured
=====================  =====================  ==================================  =======================

The same run, corner by corner:

=====================  =========  ========  ========  =========  ===========  =========
Corner                 VBG        Supply    Line      Drift      Start-up     Tail
=====================  =========  ========  ========  =========  ===========  =========
tt                     0.59995 V  10.02 uA  0.0028%   0.225%     17.03 us     1.8e-6%
ss_hot                 0.60602 V  8.89 uA   0.0115%   0.492%     18.95 us     5.7e-7%
ff_cold                0.59761 V  11.47 uA  0.0025%   0.582%     16.94 us     1.7e-4%
ss_cold_fastpassives   0.59894 V  10.88 uA  0.0005%   0.234%     16.71 us     1.3e-6%
ff_hot_slowpassives    0.60377 V  9.06 uA   0.0220%   0.457%     16.75 us     8.1e-6%
=====================  =========  ========  ========  =========  ===========  =========

The supply row has 4.4% of room, the start-up row 5.3% and the slowest mismatch sample of the start-up 7.5%
(18.51 us). These are the rows with less than 10% of their window left, and all are set by A1's tail
current. A larger A1 or larger sources would cut the mismatch, but their gate capacitance slows the loop
after release, and two load sizes above 8/20 um made the start-up ring or oscillate at ff_cold.

The same rows on the netlist of 09fccc0, with every device in one piece, are given below. To find what moved
them, we typed netlists with ``cells/bandgap.py`` of 4ff03db and one group of sizes set back to one piece, or
only one group in chains, and ran the two benches in plain ngspice without mismatch (``benches/bandgap.sp`` at
tt and ff_cold, ``benches/bandgap_startup.sp`` at ss_hot and ff_cold). On the full netlist these runs give the
signoff figures to the last printed digit. The chains of M1 to M3 alone lower VBG by 0.26 mV at tt and raise
drift at ff_cold to 0.598%. With them PBIAS sits about 4 mV higher, and A1's systematic offset (A above B)
grows from 0.30 to 0.34 mV at tt and from 0.60 to 0.77 mV at 125 C with the ff_cold process and supply. The
input pair's chains account for most of the slower start-up at ss_hot (18.67 us with that change alone). The
same two changes shorten the start-up at ff_cold, the slowest corner at 09fccc0, to 16.44 and 16.81 us alone.
The pull-down's chain adds 0.06 uA of supply at ff_cold. No other change on its own moves drift by more than
0.02 points or a start-up time by more than 0.15 us.

=====================  =====================  =====================
Row                    09fccc0                4ff03db (chains)
=====================  =====================  =====================
vbg_typ                0.60022 V              0.59995 V
vbg_spread             0.59789 to 0.60625 V   0.59761 to 0.60602 V
drift                  0.498% (ff_cold)       0.582% (ff_cold)
line                   0.0214%                0.0220%
supply                 11.54 uA               11.47 uA
startup_time           18.40 us (ff_cold)     18.95 us (ss_hot)
sigma_cold             0.489%                 0.477%
mismatch_startup_vbg   0.59311 to 0.60252 V   0.59398 to 0.60329 V
mismatch_startup_time  up to 19.35 us         up to 18.51 us
sigma_typ (stretch)    0.586%                 0.590%
=====================  =====================  =====================

The netlist of 6c561ff, with 1 by 8 um units, read the same to within 0.12 mV at every corner (0.60023 V at
tt), 18.30 us of start-up and 17.53 us in the slowest mismatch sample. The split units change the instance
count and so the mismatch draws, and they add head capacitance. A first try with 1 by 4 um units, which
carry 3.3% more resistance with their heads, lowered the currents and read 19.51 us of start-up and
19.75 us in the slowest sample, so the unit length was set to match the 8 um unit instead.

Mismatch
--------

The row sigma_cold reads 0.477% on the schematic of 4ff03db, in 30 samples at ss_cold_fastpassives, and 0.489%
before the devices became chains (09fccc0). The same circuit with 1 by 8 um resistor units gave 0.607% at
6c561ff, and with R3 a quarter unit shorter 0.501% at 3101e02. The kit draws each instance's mismatch in
netlist order, so a change in the instance count gives other samples. A sigma from 30 samples carries about
13% of sampling error, and these figures sit within that of each other. The bandgap budget study takes the
groups one at a time (npn 0.37%, A1 0.28%, M1:M2 0.16%, M3 0.09%, resistors 0.09%, rest 0.05%). Their root sum
of squares is 0.51%, so the design sits near 0.5 to 0.55%. That is below the row but not by the 10% that would
pass every draw, and the present draw passes. The attempts recorded while the row was missed on the schematic:

==============================================  ============================================
Attempt                                         sigma_cold at ss_cold_fastpassives, 30 seeds
==============================================  ============================================
16:128, first sizing (143a1b4)                  0.662%
16:128, larger A1, cascoded sources             0.60 to 0.67% (working tree before 3101e02,
                                                three draws)
25:200 (3101e02 and 6c561ff)                    0.501% and 0.607%
==============================================  ============================================

A fourth probe ran the branches at a 2:1 current ratio, which raises delta Vbe to nf VT ln 16. It read
0.554% and slowed the start-up to 21.5 us at ss_cold_fastpassives, so it was not kept. What is left is
A1's offset (0.25 mV, split evenly between the pair and the loads) and M1:M2. Both need more gate area,
and that area has to come with a faster loop, for example a larger A1 tail current, which the supply row
has no room for.

After extraction the row read 0.343% at commit 28bbb85 and 0.595% at 463d9bc, two draws of one spread (section
Results after extraction). Over 200 seeds apart from signoff's (10001 to 10200) the bandgap crossings study
reads 0.549% on the schematic (90% interval 0.507 to 0.598%) and 0.538% on 199 samples of the extracted
netlist. The schematic's figure is over the 0.54% that would leave the row 10% of room, a listed miss in
``tests/misses.txt``. Signoff's fixed draw passes, but at 0.54 to 0.55% a fresh draw of 30 samples reads over 0.6%
about one time in five (chi-square with 29 degrees of freedom). A probe with A1's loads at 16/40 um, four
times their area, slowed the start-up on the schematic of 463d9bc to 30 to 44 us at the six corners, so it
was not kept.

Benches
-------

``benches/bandgap.sp`` prints vbg_v and isupply_ua from the operating point at the corner, and line_pct
from a supply sweep at 1.08, 1.2 and 1.32 V. It then runs an operating point at 27 C and a temperature
sweep from -40 to 125 C in 5 C steps, and prints drift_pct as the peak to peak of the sweep and the 27 C
point over the 27 C value. The supply and temperature come from signoff, so no deck defines vdd. A deck's
own ``.param vdd`` would come after signoff's and win. That was true of the four primitive benches until
this issue, so their corner runs had all been at 1.2 V.

``benches/bandgap_startup.sp`` ramps VDD from 0 V in 10 us, with no initial conditions, and runs 60 us. It
prints vbg_final_v (the mean over 50 to 60 us), tail_pct (peak to peak over that window) and settle_us (the
last time VBG is more than 1% from vbg_final_v).

The operating points of this netlist converge poorly from scratch. The bandgap bench therefore starts
from ``.nodeset`` values on VBG and PBIAS (0.55 V under the supply) and on the start-up's S and SB (released),
and uses a 100 Tohm shunt on every node. With PBIAS 0.5 V under the supply, sample 11 of the extracted
netlist at 463d9bc at ss_cold_fastpassives found no operating point, and from 0.55 V one seed in 200 of the
crossings study's draw still found none. Without the shunt the
ff_cold operating point failed. The start-up bench uses neither. Each option was compared on one run
(6c561ff, tt, ff_cold and ff_hot_slowpassives):

===============================  ==========================================================
Change                           Effect
===============================  ==========================================================
KLU against the default solver   VBG equal to 5 digits, drift_pct within 0.0001%, 3 times
                                 faster
No shunt                         VBG equal to 5 digits at tt and ff_hot, ff_cold fails to
                                 converge
Default reltol (1e-3)            drift_pct 0.512% against 0.507% at ff_cold, from false steps
                                 of up to 0.08 mV in the sweep
===============================  ==========================================================

The spec check of ``signoff run signoff/bandgap.toml`` (5 corners, 2 x 30 and 10 samples) took 112 s on six
cores at 6c561ff on the schematic, and 387 s on six cores at 463d9bc after extraction with six corners.

Hand checks
-----------

``tests/test_bandgap_hand.py`` holds VBG at tt within 0.5% of R3 (nf VT ln(8) / R1 + Vbe1 / R2), using the
simulated Vbe1. On the netlist of 463d9bc it reads 0.096% under the formula (0.59989 against 0.60047 V).
On the first netlist it read 0.016% over, because two errors of about 0.6% cancel: the npn's reverse Early
voltage raises delta Vbe, and A1's systematic offset (B below A) lowers the drop across R1. Those two have
not been split again on the present netlist. The same file works drift_pct out again from every printed VBG
of the sweep and matches the bench to 1e-4.

Studies
-------

The studies are reported on their own, each with the runs and netlists it used. The first four were run
again at commit 4b5f3c7, whose netlist is that of 6c561ff, and the headroom study also at 4ff03db on the
chains. After the start-up mend all of them ran once more on the schematic, the forced-offset study at 463d9bc
and the others at f5bd775 (the same netlist), with the six corners of ``benches/study/runner.py``:

* The bandgap budget study gives 0.607% with every device on at ss_cold_fastpassives and 0.51% from the
  groups, as in Mismatch above.
* The forced-offset start-up study runs A1's offset at plus and minus 4 sigma (1.12 mV) at both -40 C
  corners. Every run reaches the working point, within 18.43 us at 4b5f3c7 and within 16.27 us at 463d9bc
  (run folder ``build/study/bandgap_startup_offset/20261224-221833``).
* The bandgap crossings study runs both benches at the crossings of R4-7 and at the six corners, and the
  200-sample sigma of section Mismatch.
* At f5bd775 the budget study reads 0.477% with every device on (seeds 1 to 30) and 0.502% from the groups
  (npn 0.370%, A1 0.285%, M1:M2 0.140%, M3 0.085%, resistors 0.088%, rest 0.012%; run folder
  ``build/study/bandgap_budget/20261224-223201``). The loop study finds phase margins of 51.1 degrees
  (ss_cold_slowpassives) to 68.2 degrees (ss_hot) and a negative loop 2.75 to 2.77 times the positive one
  (``build/study/bandgap_loop/20261224-223201``). The headroom study reads as at 4ff03db at the two judged
  corners (tail 26 mV into triode at ss_hot, self-cascode tops 3 and 5 mV into triode at
  ss_cold_fastpassives) and puts XMA2C at the edge at ss_cold_slowpassives, which it does not judge
  (``build/study/bandgap_headroom/20261224-223253``).
* The loop study breaks A1's loop at its input gates. It finds phase margins of 53.0 degrees (ff_cold) to
  67.1 degrees (ss_hot), and the negative loop through B is 2.75 times the positive one through A at
  every corner.
* The headroom study finds every device that must be saturated out of triode at ss_hot, the tail least at
  16 mV. At ss_cold_fastpassives the tops of A1's self-cascodes are 26 mV into triode, because PBIAS and N1
  sit only 0.16 V above the tail there. The study fails on that, and the miss is listed below. The rows
  at that corner are met (line 0.013%, drift 0.23%), and the loop gain there is the highest of the five.
* On the chains of 4ff03db the headroom study judges each chain at its drain-end finger (run folder
  ``build/study/bandgap_headroom/20261224-161433``). The tail is now 26 mV into triode at ss_hot, because the
  input pair's chains pull TAIL down from 184 mV to 142 mV. The 184 mV is the same script on the netlist of
  09fccc0 (``build/study/bandgap_headroom/20261224-160659``). The self-cascode tops at ss_cold_fastpassives
  come out 3 and 5 mV into triode, and the sources are saturated by 30 mV there. Every row at both corners is
  met.

Not done
--------

Extraction is with capacitance only, not with the wire resistance that the layout issue asked for, for the
reasons in section Layout; the "rc" run at tt that settled in the off state is a weakness of the bandgap
bench's line sweep on a large netlist and has not been mended. sigma_cold keeps less than 10% of room: 0.549%
over 200 samples of the schematic, a listed miss. The bandgap bench's operating point still fails for about
one mismatch draw in 200 of the extracted netlist from its nodeset. The stretch rows sigma_typ (0.708% after
extraction) and area (90,121 um2) are unmet. The headroom study fails at both judged corners on the chains,
with the tail at ss_hot and the self-cascode tops at ss_cold_fastpassives in triode, though every row there
is met. The budget, loop and headroom studies run on the schematic only, not on the extracted netlist. The
start-up bench ramps only from zero, so a supply dip from a running state has not been run. At -10 mV of forced offset (36 sigma) the start-up at ff_cold
fired again and again on the schematic of 4ff03db, and that case has not been run since.
