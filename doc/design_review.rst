Design review
=============

The sukprim design review lists eleven faults of the architecture (DR1 to DR11), found by
reading and hand calculation before any design work, and the architecture was changed for all
of them with no limit eased. A second reading of the architecture and the specification added
two cases (R2-1 and R2-2), and a reading of the bandgap part after it was changed for R2-1 added
five more (R3-1 to R3-5). A run of the bandgap at the crossings of the corner ranges added R4-7, and the
other findings of that round (R4-1 to R4-6) join the table with the V-I converter, with R5-2 and R5-6 of the
round that planned the block's layout. Device runs of the kit while the V-I converter was built added R6-1,
and a reading of the changed converter by one reviewer with no part in it, from the requirements, the architecture
and the converter's schematic, by hand calculation, added R6-2 to R6-5. This table keeps each finding with its failing case, the fix, and
the test or run that covers it. Where the covering part is not built yet, the last column names
the step of the architecture's order of work that brings it, and the rows that it will meet
stand open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An npn row held against kT/q ln 8 fails a perfect 1:8 array, because the kit's npn13G2
       has nf = 1.018 with tnf = 1.5e-4/K (1.8% high at 27 C, 3.3% at 125 C, against 2%).
     - high
     - The row compares the array's delta Vbe with an unwired pair of the same kit devices at the
       same currents (at most 1%), and nf(T) enters the bandgap arithmetic.
     - prims row npn_dvbe, met at all five corners on the extracted npn_array_1x8 and
       npn_array_4x32 (worst 6.3e-8%, commit d2a069f). The pytest hand check holds both
       reference pairs within 1.5% of nf(T) kT/q ln 8 at 27 C and 125 C (the model reads 0.6%
       and 0.8% high, from its reverse Early voltage).
   * - DR2
     - The Banba core can rest with both diodes off. At -40 C a 3 mV adverse offset in A1 needs
       57% of the branch current before the diodes conduct, so a start-up that lets go on a MOS
       threshold leaves Iref near 2.3 uA, and settling to the run's own end passes it.
     - high
     - The start-up releases on the voltage across R1 or another condition that the diodes-off
       state cannot meet. Rows startup_iref and the two slow, cold mismatch rows were added.
     - scref rows startup_time, startup_iref, mismatch_startup_time, mismatch_startup_iref, open
       under ``scref:spec:startup_*`` until the block is built. The bandgap releases its start-up
       once Qs, three npn units beside Q1, carries current, which the diodes-off state can't do.
       Its rows startup_time, startup_vbg, startup_tail, mismatch_startup_vbg and
       mismatch_startup_time are met on the schematic at 6c561ff (18.30 us at worst, 10 cold
       samples 0.5924 to 0.6017 V). The forced-offset study runs A1's offset at +/-4 sigma at
       both -40 C corners and reaches the working point in every run.
   * - DR3
     - Iref carries 1 + e from the sawtooth on X (e about Ca / 2 Cx, 4% at 10 pF), which moves
       with a MOS Cx over corners. A PMOS Cx to VDD would give about 2% of line error.
     - medium
     - The equation carries e. Cx is at least 20 pF, MIM or NMOS to VSS, and e must move by less
       than 0.2% over corners.
     - scref rows iref_spread, drift_temp and line, and the hand check of Iref against
       2 Vbg Ca Fref (1 + e) with extracted Ca and Cx. Steps 4 and 5. The unit capacitor array
       that gives Ca is built: its group capacitance on the schematic is held within 0.2% of
       the drawn MIM area and perimeter in pytest, and its extracted top-plate wiring is listed
       in the primitives notes.
   * - DR4
     - The RC filter averages M5's gate voltage, not its current. With 25 mV of gate ripple in
       weak inversion, M11 sits 3.9% under M5's mean at -40 C while ripple_pct stays small.
     - high
     - A2 is compensated so that the gate does not follow the 20 MHz sawtooth, and M5 runs in
       moderate or strong inversion.
     - Own rows gate_ripple_mv (at most 5 mV) and split_pct (at most 0.2%) in scref.toml, added
       with the iref bench in step 4, because a row with no bench would fail unlisted.
   * - DR5
     - About 83 transients settling through a 100 kHz filter would take CI past 60 minutes on
       two cores.
     - high
     - Compute table, filter corner at 300 kHz to 1 MHz, runs started near their operating point,
       line steps inside one transient, faults caught by lvs or the guard ring check.
     - CI wall time on a clean clone, recorded at steps 4 and 5. CI at the first landing of the primitives, on an 8-core machine,
       took 24 s (commit e6e5d36, two sign-off runs, pytest and the layout build). With the pair,
       the capacitor array and the first fault (commit 3758ac6) it took 41 s on eight cores and
       72 s held to two cores with taskset, from a clean clone. With the npn arrays, the four own
       layout checks on every built layout and three faults (two caught by lvs, missing_guard_ring
       by the guard ring check), commit 13437e6 took 135 s held to two cores. With the bandgap
       signed off on its schematic (5 corners, 2 x 30 and 10 samples, 345 s of it), commit
       c76318d took 7 min 51 s held to two cores with an empty HOME.
   * - DR6
     - Each npn13G2 instance has an independent 10% sigma on Is, so a 1:8 core puts 2.3% sigma on
       Iref and 30 samples sit only 3.4 sigma inside 11 to 13 uA.
     - medium
     - The core uses 4:32 units in a 6 by 6 array, and the budget carries A1's gain of 4 to 5.5
       and M1:M2's gain of 1.6.
     - scref rows mismatch_iref and mc_3sigma, with the block in steps 3 to 5. The npn array
       generator draws 4:32 on 6 by 6 (test cell npn_array_4x32) and 16:128 on 12 by 12, each
       unit its own instance. The bandgap schematic uses 25:200 units. The budget study measured
       A1's gain into VBG at 6.0 (hand 5.9). See also R2-1 and R3-1.
   * - DR7
     - Off-switch leakage at ff and 125 C adds 0.7 to 1.3% to Iref and takes
       ff_hot_slowpassives to 13.38 uA against 13.44 uA.
     - medium
     - Ground-side switches at L of 0.5 um or more, X-side switches with only the squares that
       settling needs at L of 0.3 um or more, and the leakage is budgeted.
     - scref rows iref_spread and drift_temp, and a hand check of the leakage against a
       schematic operating point at ff and 125 C. Step 4.
   * - DR8
     - The corner spread leaves about 0.2 uA, not 2%. With the typical at 12.0 uA the MIM corner,
       Vbg and e give 13.24 uA at ss_hot, and iref_typ alone would allow a typical of 13 uA.
     - medium
     - Per-corner spread table. The unit capacitor is sized after extraction so that the typical
       lands within 0.3% of 12.0 uA.
     - scref row iref_spread. Step 5. The margin at each corner is to go in scref's datasheet,
       which does not exist yet (step 6 of the architecture's order of work). The unit's
       width and length are parameters of the capacitor array generator on the 5 nm grid. The
       extracted wiring of cap_array_2x8 (81 fF a group, 50.6 fF of it between the groups,
       which the SC resistor sees twice) is what the trim must absorb.
   * - DR9
     - Coupling from switching nets into IOUT, held by an ideal source in the bench, shows as
       current spikes (0.01 fF switched in 100 ps gives 1% of Iref).
     - medium
     - IOUT is routed away from clock, driver and top-plate nets and shielded with VSS.
       settle_us uses whole-period means and ripple_pct the raw current at a 1 ns step.
     - scref rows ripple and startup_time after extraction. Step 5.
   * - DR10
     - With a locked pending list, a cell drawn later could never stand open; a dropped unit in 32
       moves Iref by only 1.6%, inside both iref rows; a ratio of 7 set in the npn generator is a
       crash, not a catch.
     - medium
     - Every test cell and the block are listed with their paths from the first landing. Groups
       hold at most 50 units of at least 10 fF, so lvs sees a dropped unit. The npn fault redraws
       one unit of eight as a shorted dummy.
     - ``signoff/prims.toml`` lists every primitive test cell and ``signoff/scref.toml``
       lists scref, each with layout and schematic paths, and the cells not drawn yet fail under
       their pending rows. The capacitor array refuses groups of more than 50 units and units
       under 10 fF, with a pytest case just past and just inside each bound. The fault
       dropped_unit_cap is caught by lvs in the faults check of ``signoff/prims.toml`` on every
       landing. The fault broken_npn_ratio draws one unit of side 2 as a shorted dummy with the
       schematic left at 1:8, and lvs catches it in the same faults check (7 emitters against 8).
       The generator refuses a ratio that has no centred grid with a ``ValueError``, which is a
       pytest case and not a fault. One unit lost from the 128 of a 16:128 array is inside LVS's
       1%; the own common-centroid check reads 142 to 423 nm for it against 5 nm in pytest, and
       its planted fault comes with the bandgap's npn array.
   * - DR11
     - R2/R1 for zero slope is about 7.0, not 7.9, because the diode current is PTAT and nf is
       above one; 7.9 gives 2.6% of drift. The block's parts need 20,000 to 27,000 um2.
     - low
     - First sizing R1 = 54 kohm, R2 = 375 kohm, R3 = 215 kohm, area budgeted per part and
       floorplanned with the bandgap.
     - scref rows drift_temp and area. The bandgap's R2/R1 came out at 201/24 = 8.4 with the
       25:200 array and cascoded sources (drift 0.51% at worst on the schematic, 6c561ff). Its
       area is for the layout issue.
   * - R2-1
     - At ss_cold_fastpassives the architecture's corner table predicts 10.75 uA against a floor of 10.56 uA in each of
       10 mismatch samples, which is 1.8% of room, and the mismatch budget was made at typical
       only. The npn mismatch study measured the 4:32 pair's share of Iref sigma at -40 C as
       0.72% (30 seeds) and 0.76% (300 seeds) against 0.81% from the model's 10% area sigma, a
       little below the case's 0.95%. With the architecture's other terms the room is still only about
       1.5 sigma, so one of ten samples fails about half the time.
     - high
     - The mismatch budget is made at ss_cold_fastpassives before the bandgap is laid out, and
       the npn array (still 1:8, 8:64 by the study's scaling), A1's pair and the mirrors are sized
       for about 0.6% sigma there. The rule is in the block notes.
     - scref rows mismatch_startup_iref and mismatch_iref, open until the block is built. The
       bandgap's own row sigma_cold read 0.607% in 30 samples at 6c561ff and 0.501% for the
       same circuit at 3101e02, whose R3 differs by a quarter unit and so draws other samples.
       With the resistors split into 1 by 3.865 um units (09fccc0) it reads 0.489%, met on the
       schematic. The budget study's groups add to 0.51%, so the row passes or fails with the
       draw, and it stays open for its extracted figure. The cross-coupled
       pair's stretch row pair_sigma reads 1.87 mV at tt for pair_cc_n4 (10/1 um a device,
       commit 4a0ecf1). A1's pair, at 12/60 um, measures 0.17 mV alone.
   * - R2-2
     - The start-up bench takes its own last value as settled. A 40 us run with a 200 us tail
       ends at 11.04 uA and has been within 1% of that since 18 us, so both start-up rows pass
       while the real time to within 1% of 12 uA is about 456 us. No run shorter than 100 us
       can fail the time row, and the iref bench, started near its operating point, does not
       see the tail.
     - high
     - The startup bench starts with every node discharged (none of the initial conditions of the
       other benches) and fails its run unless the period-mean Iref moves by less than 0.05% over
       the last 10 us. See the start-up bench in the block notes.
     - scref rows startup_time and startup_iref, open until the block is built. The bandgap's
       start-up bench ramps from zero with no initial conditions, runs 60 us and prints
       tail_pct over its last 10 us, and settle_us is taken against the settled value. The
       tail is at most 1.7e-5% on the schematic (6c561ff).
   * - R3-1
     - The 16:128 budget took one unit's Vbe at 1 uA, but Q1's units share the diode current, so
       Vbe1 is lower and the gains into Vbg are 5.6 for Q1, 5.0 for Q2 and about 5.9 for A1's
       offset. The total came to 0.63% against the 0.6% of sigma_cold.
     - high
     - First sizing at the per-unit current. The budget study measures each part and chooses
       between 16:128 with tight A1 and mirrors, 25:200, and a branch current ratio.
     - The bandgap budget study, one device group at a time at ss_cold_fastpassives. At 16:128
       (143a1b4) A1 gave 0.466% and the npn array 0.431%, 0.662% in all. The study chose 25:200
       with a larger A1 (npn 0.37%, A1 0.28%, groups 0.51%). Measured gain of A1's offset 6.0
       against 5.9 by hand. sigma_cold, see R2-1.
   * - R3-2
     - Vbg windows of 0.594 to 0.606 V typical and 0.591 to 0.609 V at corners let Iref reach
       13.49 uA at ss_hot against 13.44 uA.
     - medium
     - Windows from the spread table: 0.598 to 0.602 V at tt, 0.595 to 0.607 V at every corner,
       0.590 V floor in each cold mismatch sample.
     - Bandgap rows vbg_typ, vbg_spread, startup_vbg and mismatch_startup_vbg, met on the
       schematic at 6c561ff: 0.60023 V at tt, 0.59796 to 0.60614 V over the corners, 0.59238 V
       lowest cold sample.
   * - R3-3
     - A1's inputs sit at Vbe1, 0.44 V at ss_hot. A pair near W/L = 1 puts the tail in triode
       there, while the input common mode moves 0.26 V over temperature.
     - medium
     - Input range 0.43 to 0.70 V, and the tail's and pair's drain-source voltages checked on the
       schematic at ss_hot and ss_cold_fastpassives.
     - The headroom study at both corners. The pair is 12/60 um (W/L 0.2, chosen for
       ss_cold_fastpassives, where PBIAS sits at 0.5 V and leaves the pair about 0.15 V), and
       the tail node stays near 0.19 V at ss_hot. Bandgap row drift, met at ss_hot (0.47%).
   * - R3-4
     - The architecture's own area items (npn 7,500, resistors 2,600, A1 and mirrors 3,000 um2) exceed the
       bandgap's 12,000 um2 stretch row before any mismatch sizing.
     - low
     - Area recomputed with routing lanes (bandgap 14,000 to 15,000 um2). The stretch row stays
       as the aim and is printed as unmet.
     - Bandgap stretch row area, not measured until the layout issue. The primitives drawn at
       09fccc0 already exceed it alone: npn_array_25x200 12,408 um2 and res_array_bandgap
       16,966 um2 (signoff's area figures, guard rings included).
   * - R3-5
     - One unit lost from the 128 of the large side passes LVS (0.78% against 1%) and moves Vbg by
       about 0.17%, which no row sees. With 25:200 one unit is 0.5%, still inside LVS.
     - low
     - The common-centroid check reads each group's units from connectivity, and a planted fault
       redraws one unit of the large side as a shorted dummy.
     - Planted fault lost_npn_unit_large_side, one corner unit of side 2 of npn_array_25x200 (the
       bandgap's 25:200) redrawn as a shorted dummy. One lost unit is 0.5% there and LVS passes
       it. The fault entry runs ``make check-centroid``, which read 343.65 nm against 5 nm on a
       patched copy (343.7 nm by hand), and the faults check of ``signoff run
       signoff/prims.toml`` at 09fccc0 reported it caught. The unit nearest the centre reads
       107 nm in pytest.
   * - R4-7
     - The bandgap's start-up at the slow, cold crossings. With the transistors at ss or fs, 1.08 V and
       -40 C, and typical or slow passives, the start-up bench read 20.25 to 21.05 us against the 20 us
       row, while the five corners showed at most 18.40 us. 200 samples at ss_cold_fastpassives gave
       0.524% sigma of VBG, so a fresh 30-sample draw reads over 0.6% about one time in eight.
     - medium
     - The bandgap's limits gain the sixth corner ss_cold_slowpassives. The start-up gains a diode clamp
       on PBIAS and a tie from A1's load gate to PBIAS while the kick is on, so that PBIAS stops near
       its working bias and A1 starts balanced at the release. sigma_cold keeps its limit.
     - Bandgap rows startup_time and mismatch_startup_time, met at all six corners after extraction at
       463d9bc (17.95 us at worst, 16.67 to 16.83 us in the samples); the bandgap crossings study.
       sigma_cold reads 0.595% in signoff's 30 samples at 463d9bc, and 200 samples on the schematic
       give 0.549% (90% interval 0.507 to 0.598%), over the 0.54% that would leave 10% of room: a
       listed miss.
   * - R4-1
     - An NMOS X-side switch sized for settling at ss and -40 C (about 28 um) leaks about 24 nA per um at ff
       and 125 C, which takes ff_hot_slowpassives to about 13.9 uA.
     - high
     - The X-side switch is a PMOS; the ground-side NMOS switches stay near 1 um wide.
     - ``cells/scref.spice``: ten 1/0.3 um PMOS fingers to X and one 1/0.5 um NMOS to VSS a group. The pytest
       hand check reads 0.72 nA (PMOS, device figure 0.56 nA) and 31.7 nA (NMOS, 32 nA) at ff and 125 C from
       an operating point of the schematic's switches. iref_spread on the schematic (section Figures of the
       scref notes).
   * - R4-2
     - A PMOS X-side switch with its well on VDD stalls near threshold while it charges a discharged 1 pF: at
       ss and -40 C the plate reaches 0.523 V of 0.6 V in 45 ns at 1.08 V.
     - high
     - Both X-side switches sit in one n-well tied to X; settling is judged by a large-signal transient.
     - The settling study (Settling of the scref SC-resistor switches): every X phase settles to 0.1% in
       23.1 ns at ss, -40 C and 1.08 or 1.32 V, and in 15.7 ns at tt at 20 MHz, of 46.8 and 21.8 ns (3c2d581).
   * - R4-3
     - Start-up and line runs take three to four times an iref run, and tempco runs from the 27 C state need
       11 to 13 us, so the benches would take CI to about 58 of its 60 minutes.
     - medium
     - Benches budgeted by simulated length; Cc and C3 tied to VDD; each tempco run from its own initial
       conditions; bench time measured on the schematic before layout.
     - Cc and C3 are tied to VDD in ``cells/scref.spice``. The iref bench's CPU time is in the scref notes
       (section Compute). The tempco, line and startup benches come with the next issue.
   * - R4-4
     - About half of each X-side switch's channel charge leaves with the capacitor (+0.5%), and it moves by
       as much again over temperature.
     - medium
     - The term is in the drift budget and the switches are the smallest that settle.
     - The settling study: the charge left at turn-off is 1.38% of Ca VBG at -40 C, 1.43% at 27 C and 1.53%
       at 125 C (tt), a move of 0.15 points. drift_temp comes with the tempco bench.
   * - R4-5
     - A 20 pF NMOS Cx moves e by 0.21% over the cap corners, because Ca follows the MIM corner and Cx does
       not.
     - low
     - As planned, an NMOS Cx of at least 45 pF. Superseded by R6-1: Cx is 20 pF of MIM, which tracks Ca.
     - The e study (The term e of the scref reference current): e is 2.050% at tt and moves by at most
       0.003 points over the five corners and -40 to 125 C (3c2d581).
   * - R4-6
     - The coupling C_ab between Ca and Cb counts twice, so a hand check with Ca alone misses 1 to 2.5%.
     - low
     - The hand check of Iref uses the capacitance to ground plus twice C_ab.
     - ``tests/test_scref_hand.py`` compares Iref at tt with 2 VBG (Ca + 2 C_ab) Fref (1 + e) from the
       typed-out units; C_ab is nil on the schematic and comes in with the extracted array.
   * - R5-2
     - A plain integrating A2 needs a crossover under 40 kHz and slews M5's gate at 2.5 to 7 mV/us at
       start-up, 75 to 220 us against the 100 us row.
     - high
     - A zero from Rz in series with Cc lifts the crossover; the pair is degenerated or the gate pulled
       down at start-up.
     - The loop study (Loop of the scref V-I converter): crossover 70 to 172 kHz and phase margin 47.2 to
       74.5 degrees at the five corners with Cx at plus and minus 10% (3c2d581). A2 is not degenerated, because a
       degeneration of I_tail/Gm near 1 V turns 0.1% of tail mismatch into 1 mV of offset, and it slews
       G5 with 0.4 uA into Cc and the gates. The start-up rows come with the startup bench.
   * - R5-6
     - The MOS switches put M5's mean current 1.4 to 2.7% over 2 VBG Ca Fref (1 + e).
     - medium
     - The unit tuning takes the constant part; the moving part is measured at tt over temperature.
     - The settling study reads 2.41%, 2.47% and 2.66% more charge than Ca VBG per X phase at -40, 27 and
       125 C (tt). On the schematic Iref at tt is 2.1% over the formula, and the pytest hand check holds it
       0.5 to 5% over.
   * - R6-1
     - Thin-oxide gates leak. An sg13_lv_nmos with 0.6 V on its gate leaks 5.7 to 19.6 pA/um2 at tt from
       -40 to 125 C and 82 pA/um2 at ff and 125 C, so the planned 45 pF NMOS Cx draws 22 to 320 nA from X
       (Iref +2.7% at ff_hot_slowpassives, 1.9% of drift at ff). A MOS Cc on G5 would need its leakage sunk
       by A2 (an offset of I_leak/Gm), and a MOS C3 would lift M11's gate through R5.
     - high
     - Cx (20 pF), Cc and C3 are MIM. e then tracks the MIM corner.
     - ``cells/scref.spice``; the e study; split_pct on the schematic at every corner (scref notes, section
       Figures).
   * - R6-2
     - A2's offset with a 2/16 um pair and a 3.3/8 um load is 1.2 to 1.3 mV sigma (0.2% of Iref) at
       ss_cold_fastpassives, against 0.08% in the budget.
     - medium
     - A larger pair and load.
     - The pair is two 2/32 um halves a side (128 um2) and the load 1.9/11.2 um, about 0.6 mV sigma. A 16/16
       um pair with a 6.6/16 um load was tried first and cost the loop 10 to 20 degrees of margin. mismatch_iref
       on the schematic.
   * - R6-3
     - M11's own gate leakage, 2.5 to 3.4 nA at ff and 125 C, crosses a 68 kohm R5 and parts M11 from M5 by
       0.17 to 0.27%, against the split row's 0.2%.
     - medium
     - A smaller R5 with a larger C3.
     - R5 is 47 kohm (9 units) and C3 3 pF; split_pct on the schematic at every corner.
   * - R6-4
     - A2 sinks the gate leakage of M5 and M11, so its offset moves about 1.7 mV over temperature at ff (0.28%
       of drift), which the drift budget does not list.
     - low
     - The drift budget gains the line.
     - The loop study reads X - VBG of -0.12 to -2.03 mV, least negative cold and most at ff_hot_slowpassives. drift_temp
       comes with the tempco bench.
   * - R6-5
     - The block's MIM grows by about 21,000 um2 (Cx, Cc and C3), to about 86,000 um2 in all.
     - low
     - Place the large MIMs over the resistor arrays and mirrors in the layout.
     - The block's layout issue; the area stretch row stays unmet.
