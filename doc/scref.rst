scref, the switched-capacitor current reference
===============================================

scref turns the bandgap's 0.6 V into a current with two switched-capacitor resistors, after A Low Voltage
Switched-Capacitor Current Reference Circuit (sections 2 and 4). Op-amp A2 holds node X at VBG. Two groups
of MIM units, Ca and Cb, take turns at X and at ground, so each one draws Ca VBG from X once a clock period.
M5 feeds X with the mean of that current, and M11, an equal device whose gate follows M5's through an RC
filter, gives it out at IOUT:

    Iref = 2 VBG Ca Fref (1 + e)

which is 12 uA at VBG = 0.6 V, Ca = 1 pF and Fref = 10 MHz. The term e comes from the sawtooth on X and is
about Ca / (2 (Ca + Cx)). The block is built on its schematic, ``cells/scref.spice``, which
``cells/scref.py`` types out, and held there by ``signoff/scref.toml``. Its layout is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground and substrate
   * - PHI1, PHI2
     - input
     - non-overlapping clock phases at Fref, full supply swing
   * - IOUT
     - output
     - Iref, sourced into a node held near 0.6 V
   * - VBG
     - output
     - the bandgap voltage, for observation only

Circuit
-------

The bandgap of the bandgap notes is placed unchanged, and its PBIAS (the gate of its PMOS sources) biases
A2. The rest of the block is listed below, with the sizes as ``cells/scref.py`` sets them.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Part
     - Devices
     - Why
   * - A2 bias
     - 3/10 um PMOS on PBIAS into a 2/4 um NMOS diode, mirrored 1:1 into a 2/4 um tail, 0.4 uA
     - A2's current follows the core's, and 0.4 uA keeps A2's loop at 45 degrees or more when cold
   * - A2 pair
     - sg13_lv_nmos, each input two halves of 2/32 um (a cross-coupled quad when drawn), X on the diode
       side of the load, VBG on the output side
     - the inputs sit at 0.6 V, which a PMOS pair can't take at 1.08 V; the long channel lifts the pair's
       gate-source voltage so that its tail stays under G5 by 0.2 V when hot
   * - A2 load
     - PMOS mirror, 1.9/11.2 um a side
     - it runs at M5's current density, so both sides sit near G5 and their drain voltages match
   * - Compensation
     - Rz, 15 rppd units of 1 by 20 um (78 kohm), in series with Cc, 10 pF MIM, from G5 to VDD
     - Rz gives a zero near the pole on X; tied to VDD, a supply step leaves M5's gate-source voltage alone
   * - M5 and M11
     - four 20/8 um sg13_lv_pmos units each
     - 1.2 uA a square, moderate inversion, which keeps their gates above A2's tail at 1.08 V
   * - Filter
     - R5, 9 rppd units (47 kohm), from G5 to G11; C3, 3 pF MIM, from G11 to VDD
     - corner near 450 kHz with M11's gate, inside 300 kHz to 1 MHz
   * - Cx
     - 20 pF MIM, 20 units of 25.8 um square, from X to VSS
     - holds X while a discharged plate joins it; being MIM, it tracks Ca, so e stays put over the corners
   * - Ca, Cb
     - one array of cap_cmim units of 6.24 um square, 16 a group, with 28 dummies around them, bottom
       plates on VSS
     - the unit sets Iref at tt; at least 10 fF a unit and at most 50 units a group, so that LVS sees a
       dropped unit
   * - X-side switches
     - ten 1/0.3 um sg13_lv_pmos fingers a group, in one n-well tied to X
     - 0.6 V of gate drive at any supply; the well on X avoids the back bias that stalls a well on VDD
   * - Ground switches
     - one 1/0.5 um sg13_lv_nmos a group
     - the whole supply on the gate; near 1 um wide so that the off one leaks little
   * - Drivers
     - four inverters from VDD (1/0.13 um PMOS, 0.5/0.13 um NMOS): PHI1 to P1B to P1D and PHI2 to P2B to
       P2D
     - P1B puts Ca on X and P2D grounds it; the ground switch turns on two inverters after its phase
       starts and the X-side switch turns off one inverter after its phase ends, so the clock's
       non-overlap stays between them

Capacitors
----------

The architecture (sukprim architecture, section V-I converter and SC resistors) drew Cx as a 45 pF NMOS
capacitor and C3 as a MOS capacitor. Device runs of the kit's models show
that a thin-oxide gate with 0.6 V across it leaks (sg13_lv_nmos at 0.6 V: 5.7 pA/um2 at tt and -40 C,
9.9 pA/um2 at 27 C, 19.6 pA/um2 at 125 C, 82 pA/um2 at ff and 125 C). A 45 pF NMOS Cx would draw 22 to 320
nA from X, which M5 supplies and M11 copies, so Iref would rise by 2.7% at ff_hot_slowpassives and drift by
1.9% over temperature at ff. A MOS capacitor on G5 would have its leakage sunk by A2, an input offset of
I_leak / Gm, and one on G11 would lift M11's gate through R5. Cx, Cc and C3 are therefore MIM. Cx is 20 pF,
the least that the design review's case DR3 allows for a MIM Cx, and e is then 2.05% and moves by 0.003
points over the corners and temperature (study The term e of the scref reference current). The finding
is case R6-1 of the design review table. The MIM area is about 21,000 um2 more than the NMOS Cx would have taken.

What leaks that remains is small. The off NMOS ground switch of the group on X leaks 32 nA at ff and
125 C (0.26% of Iref) and the off PMOS switch 0.7 nA, both checked in pytest against the device figures
of the design review. M5's and M11's gates leak 0.2 to 1.7 nA each, which A2 sinks at G5 and which crosses
R5 at G11, and A2's gate on VBG draws about 1 nA from the bandgap at ff and 125 C.

Loop
----

A2 is a plain transconductor into G5, so G5 carries Cc through Rz and, directly, the gates of M5 and (through
R5) M11. X carries Cx against the SC resistors' 1 / (2 Ca Fref), a pole near 150 kHz at every corner,
because Ca and Cx are both MIM. With the loop broken at M5's gates, the crossover is 70 to 172 kHz with Cx
as drawn and the phase margin 47.2 to 74.5 degrees over the five corners with Cx at plus and minus 10%,
least at ff_cold with Cx at 110% (study Loop of the scref V-I converter). A tail of 1 uA gave 37.9 to 42.3
degrees at the cold corners, which is why A2 runs at 0.4 uA. A2's systematic offset (X against VBG) is
-0.1 to -2.0 mV, largest at ff and 125 C, where the gates of M5 and M11 leak most into G5.

The switches settle to 0.1% in 23.1 ns at ss, -40 C and either supply end, of a 46.8 ns phase, and in
15.7 ns of 21.8 ns at tt at 20 MHz (study Settling of the scref SC-resistor switches). Each X phase draws
2.3 to 2.7% more charge from X than Ca VBG, from the switches' channel charge and the junctions on the
plate, and the charge left at turn-off grows by 0.15 points of Ca VBG from -40 to 125 C at tt.

Benches
-------

The clock is XSPICE digital code in ``benches/clock.inc``, which every scref bench includes: a d_osc at
{fref}, cross-coupled NOR gates whose rise delay {tno} (3 ns) is the non-overlap, and a dac_bridge that
drives PHI1 and PHI2 between 0 V and {vdd} with 100 ps edges. PHI2 is high at t = 0.

``benches/iref.sp`` holds IOUT at 0.6 V and starts near the operating point. Its operating point holds X at
VBG and G5 where a replica of M5 (four 20/8 um units with its drain at 0.6 V, no mismatch) carries the
expected Iref, 2 VBG Fref times 987 fF, with the capacitance scaled by the passives' corner as an rppd unit
reads it (the kit moves the cap and resistor corners together by 10%). The transient then runs free. At
the corners it settles for 3 us and takes means over the next 10 clock periods; the ripple is the peak to
peak of the raw output current over the last period, on breakpoints every 1 ns. A mismatch sample needs
only the mean, so it settles for 1.5 us, takes 5 periods and skips the ripple window. The deck tells a
sample apart by two rppd units that differ only when mismatch is on, because signoff sets a seed in every
run. It prints:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - iref_ua
     - mean current into IOUT
   * - ripple_pct
     - peak to peak of the IOUT current over its mean
   * - isupply_ua
     - mean current from VDD, IOUT's included
   * - gate_ripple_mv
     - peak to peak on M5's gate, G5
   * - split_pct
     - M5's mean channel current against M11's, which the gate ripple and the leakage through R5 part
   * - vbg_v
     - mean VBG, for the hand check

Figures
-------

The iref bench on the schematic, from ``signoff run signoff/scref.toml`` at commit 113b73f (the bench and
schematic of 39e02ca), typical models at each corner:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - iref_ua
     - ripple_pct
     - isupply_ua
     - gate_ripple_mv
     - split_pct
     - vbg_v
   * - tt
     - 11.998
     - 0.0016
     - 35.88
     - 0.021
     - 0.046
     - 0.59993
   * - ss_hot
     - 13.236
     - 0.0007
     - 37.12
     - 0.019
     - 0.024
     - 0.60579
   * - ff_cold
     - 10.864
     - 0.0045
     - 35.23
     - 0.027
     - 0.036
     - 0.59762
   * - ss_cold_fastpassives
     - 10.771
     - 0.0046
     - 34.16
     - 0.020
     - 0.004
     - 0.59895
   * - ff_hot_slowpassives
     - 13.253
     - 0.0012
     - 37.49
     - 0.024
     - 0.057
     - 0.60347

Against the specification, Iref at tt sits 0.02% under 12.0 uA (the unit is tuned within 0.3%, and
iref_typ allows 11 to 13 uA). The spread row allows 10.56 to 13.44 uA, and the corners leave 2.0% of room
at ss_cold_fastpassives and 1.4% at ff_hot_slowpassives. The ripple is under 0.005% against 2%, the supply
current at most 37.5 uA against 50 uA, the gate ripple at most 0.027 mV against 5 mV and the split at most
0.057% against 0.2%. The corners sit where the corner spread table of the architecture (section Budgets) put them, with the MIM corner
moving Iref by 10% and VBG by up to 1%.

In the 30 mismatch samples of the same run (typical models with mismatch, tt) Iref reads 11.794 to
12.135 uA, against 11.0 to 13.0 uA for the row mismatch_iref, with a mean of 12.003 uA and a sigma of
0.689% of the mean. The stretch row mc_3sigma asks for at most 0.667%, so it is missed and stays on the
open list with its figure. The bandgap's own sigma at tt (its stretch row sigma_typ, 0.59% on its
schematic) takes most of it.

The bench takes its means 5 us after the start at the corners, and 3 us after it in the samples. Runs of
an earlier form of the bench (its replica's drain held at 0.6 V, not committed), with means over every
quarter microsecond, moved by at most 0.05% between 5 and 6 us at the corners, and samples 1 and 3 by 0.08
and 0.15% between 3.5 us and the end of their settling (the hot corners settle slowest, with A2's loop
near 70 kHz). That is well inside every row's room, but it puts up to about 0.1% of settling error on the
sample spread that the stretch row mc_3sigma reads.

Sign-off
--------

``signoff/scref.toml`` includes the specification's limits and adds two rows of our own, gate_ripple (at
most 5 mV) and split (at most 0.2%), at every corner, because the filter passes M5's mean gate voltage and
not its mean current (design review, case DR4). The layout is not drawn, so the configuration sets
``layout = ""``. While a layout path names a missing GDS, signoff errors every row and runs no
ROW/schematic item, although its help says that the schematic item holds until the layout exists. With no
layout it notes drc, lvs and pex and holds every row on the schematic, and the row ``sukprim:cell:scref``
on ``signoff/pending`` stands for the missing layout. Each row's extracted item fails until then, so the
rows whose schematic item passes are narrowed on the pending list to their extracted items. The locked
pending list takes no row of our own, so gate_ripple and split are stretch rows until the layout exists,
and two goals hold their schematic figures (the worst over the corners) to the same limits. The rows of
the tempco, line, startup and fsweep benches stay open until those benches exist.

Hand checks
-----------

``tests/test_scref_hand.py`` holds two comparisons. Iref at tt on the schematic, recorded with the digest
of the schematic and the bench by ``benches/study/scref_record.py``, is compared with
2 VBG (Ca + 2 C_ab) Fref (1 + e) from Ca and Cx measured on the typed-out units (C_ab is nil on the
schematic). The switches' share puts the simulation over the formula (the settling study reads 2.4 to 2.7%
more charge than Ca VBG per phase), so the test allows 0.5 to 5% over, which fails a factor of 2 or e with
its sign swapped. The record of 39e02ca reads 11.998 uA against 11.749 uA from the formula (Ca 0.9596 pF,
Cx 20.05 pF, e 2.050%, VBG 0.59993 V), 2.1% over. The leakage of the off switches at ff
and 125 C from a schematic operating point is compared with the design review's device figures (0.056 nA
a PMOS finger, 32 nA a micron of NMOS) within 40%.

Compute
-------

One iref run at a corner simulates 6 us and one sample 3.5 us. Held to two cores in CI (commit 39e02ca, a
clean clone run with ``.ci/run`` and taskset, two runs at a time), a corner run took 118 to 137 s and a
sample about 75 s. The transient takes about 1,000 time points a microsecond, most of them at the four clock
edges of each period, and each point costs 25 to 30 ms. The bandgap is 9,400 of the block's 9,800
equations and takes nearly all of that: the converter alone, with VBG and PBIAS from sources, ran 2 us in
3.4 s against 57 s with the bandgap in.

The compute table of the architecture (section Budgets) gives scref's benches 15 minutes on two cores. The iref bench alone now
took 26.7 minutes of two cores in that CI run (5 corners and 30 samples, about 2,900 s of CPU), and the 83
transients of the table at this cost per simulated microsecond would take well over an hour, so the table
does not hold. The whole CI run took 59.6 minutes, against the 45 that the architecture keeps for a quiet two-core
machine.
The levers that keep every row are the bandgap's cost per time point, the settling time that good
starting points save, and the work that no row reads. The bandgap bench already skips its temperature and
supply sweeps in a mismatch sample, which reads VBG alone. In the same CI run the bandgap's sign-off took
about 10 minutes, against 25 to 29 minutes in the three runs of the day before on the same machine. The cut for the remaining benches is the next issue's work.

Mismatch budget at the slow, cold corner
----------------------------------------

The binding mismatch rows at ss_cold_fastpassives need Iref of at least 10.56 uA in each of 10 samples
after start-up, so the mismatch budget is made at that corner and not only at typical. A2's input pair
(2 x 2/32 um a side) and its load give about 0.6 mV of offset sigma, 0.1% of Iref, and M5 against M11
(640 um2 each) about 0.2%. The bandgap's share is held by its own row sigma_cold.

Start-up bench
--------------

The start-up bench, which comes with the next issue, ramps the supply from zero with every node discharged
and uses none of the initial conditions of the other benches. It fails unless the period-mean Iref moves by
less than 0.05% over its last 10 us, and settle_us is taken against that settled value.
