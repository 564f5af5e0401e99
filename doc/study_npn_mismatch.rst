Mismatch of the bandgap npn pair
================================

The npn pair of the scref bandgap core (Q1 of 4 and Q2 of 32 npn13G2 units, 1 uA a side) puts 0.72% sigma on Iref at -40 C in 30 mismatch samples and 0.76% in 300 samples. A hand calculation from the kit's 10% area sigma gives 0.81%. The cold npn share is therefore below the 0.95% taken in the review case, and with the architecture's other mismatch terms unchanged the slow, cold start-up row keeps about 1.5 sigma of room. An 8:64 array would bring the cold npn share to about 0.57%.

Bench and runs
--------------

The deck ``benches/study/npn_mismatch.sp`` places Q1 as 4 and Q2 as 32 separate diode-connected npn13G2 instances (Nx = 1), feeds each side 1 uA from an ideal current source and prints Delta-Vbe (V(Q1) minus V(Q2)) and Vbe1 from one operating point at -40 C and one at 27 C. Both temperatures of a run share one mismatch draw. The kit's mismatch model gives every npn13G2 instance its own area, drawn with a 10% sigma while the instance parameter mm_ok is 1 (its default), so a multiplier on the subcircuit would give all its units one draw and is not used.

The script ``benches/study/npn_mismatch.py`` runs the deck with ngspice-45 (one thread a run, at most two runs at a time) for seeds 1 to N. Each run folder holds the kit's ``.spiceinit``, and each deck loads the sections mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch with ``.option seed`` set to the seed. The same seeds are run again with hbt_bcs_mismatch, the bipolar corner of ss_cold_fastpassives, and that corner is reported at -40 C only. The deck holds no MOS, resistor or capacitor, so only the hbt section bears on it. The script fails on an ngspice error, a missing or unreadable value, or a Delta-Vbe that is the same for every seed. In both runs below every seed gave a different Delta-Vbe.

The npn share of Iref sigma is the sample sigma of (R3/R1) dDelta-Vbe + (R3/R2) dVbe1 over Vbg = 0.6 V, taken sample by sample so that the correlation of the two terms is kept. R1 = 54 kohm, R2 = 375 kohm and R3 = 215 kohm are the first sizing (sukprim architecture, section Bandgap core).

Two runs were made with the script of commit bd8b16c, ``python3 benches/study/npn_mismatch.py`` (seeds 1 to 30) and ``python3 benches/study/npn_mismatch.py --seeds 300`` (seeds 1 to 300).

Results
-------

Seeds 1 to 30:

======  ======  ===============  ================  ============  =============  =========
Corner  Temp    Delta-Vbe mean   Delta-Vbe sigma   Vbe1 mean     Vbe1 sigma     npn share
======  ======  ===============  ================  ============  =============  =========
typ     -40 C   42.323 mV        0.964 mV          0.7287 V      0.926 mV       0.723%
typ     27 C    55.101 mV        1.256 mV          0.6286 V      1.205 mV       0.941%
bcs     -40 C   42.320 mV        0.964 mV          0.7240 V      0.926 mV       0.723%
======  ======  ===============  ================  ============  =============  =========

Seeds 1 to 300:

======  ======  ===============  ================  ============  =============  =========
Corner  Temp    Delta-Vbe mean   Delta-Vbe sigma   Vbe1 mean     Vbe1 sigma     npn share
======  ======  ===============  ================  ============  =============  =========
typ     -40 C   42.318 mV        1.017 mV          0.7287 V      0.967 mV       0.762%
typ     27 C    55.095 mV        1.324 mV          0.6287 V      1.260 mV       0.992%
bcs     -40 C   42.315 mV        1.017 mV          0.7240 V      0.967 mV       0.762%
======  ======  ===============  ================  ============  =============  =========

The bcs rows use the same seeds as the typical rows and draw the same areas, so they are the same samples with the bcs Is factor applied. That factor lowers Vbe1 by 4.7 mV and leaves every spread as it is, so the bcs corner adds no independent evidence. The sigmas scale by 1.30 from -40 C to 27 C, which matches nf VT with the kit's nf temperature coefficient (1.5e-4 per K) rather than VT alone (1.29).

Hand comparison
---------------

Every npn13G2 instance has an independent 10% sigma on its saturation current, so a group of n units has 10%/sqrt(n). Then ::

    sigma(dDelta-Vbe) = nf VT sqrt(0.1^2/4 + 0.1^2/32) = 0.0530 nf VT
    sigma(dVbe1)      = nf VT 0.1/sqrt(4)              = 0.0500 nf VT
    sigma(dVbg)       = nf VT sqrt((R3/R1 + R3/R2)^2 0.1^2/4 + (R3/R1)^2 0.1^2/32) = 0.238 nf VT

and the correlation of Delta-Vbe with Vbe1 is 0.943. With nf = 1.018, nf VT is 20.45 mV at -40 C and 26.33 mV at 27 C.

=========================  =========  ========  =========  =========  ========  =========
Figure                     Hand       30 seeds  300 seeds  Hand       30 seeds  300 seeds
                           -40 C      -40 C     -40 C      27 C       27 C      27 C
=========================  =========  ========  =========  =========  ========  =========
Delta-Vbe sigma            1.085 mV   0.964 mV  1.017 mV   1.396 mV   1.256 mV  1.324 mV
Vbe1 sigma                 1.023 mV   0.926 mV  0.967 mV   1.317 mV   1.205 mV  1.260 mV
npn share of Iref sigma    0.813%     0.723%    0.762%     1.046%     0.941%    0.992%
Correlation                0.943      0.929     0.934      0.943      0.929     0.934
=========================  =========  ========  =========  =========  ========  =========

The simulated sigmas are 8 to 11% below the hand values with 30 seeds and 4 to 6% below with 300 seeds. A sigma estimated from n samples has a standard error of about 1/sqrt(2(n-1)), which is 13% for 30 samples and 4.1% for 300, so both gaps are within sampling error. Note that the 300 seeds contain the 30. With nf lowered by its temperature coefficient to 1.008 at -40 C, the cold hand values fall by 1% (1.074 mV and 0.804%).

Review case
-----------

The review case takes an npn share of 0.95% at -40 C. The model's expectation is 0.81%, and the simulation gives 0.72% (30 seeds) and 0.76% (300 seeds), so the case overstates the npn share by about 17%. At 2 sigma the npn share alone is 1.6% from the hand calculation, which is inside the 1.8% of room.

The architecture's cold total of about 1.3% sigma (sukprim architecture, section Budgets, scaled with VT as in the review case) leaves 0.89% for the other terms when the npn share is 0.95%. The 1.2 sigma of the review case divides the room by the room-temperature total of 1.5%, while the architecture's cold total gives 1.4 sigma. Keeping the other terms at 0.89% gives the following room against the floor of 10.56 uA, with 10.75 uA predicted.

===================  ===========  ==========  ====================================
npn share at -40 C   Total sigma  Room        Chance that all 10 samples clear it
===================  ===========  ==========  ====================================
0.95% (review case)  1.30%        1.38 sigma  0.42
0.81% (hand)         1.20%        1.50 sigma  0.50
0.76% (300 seeds)    1.17%        1.54 sigma  0.53
0.72% (30 seeds)     1.15%        1.57 sigma  0.55
===================  ===========  ==========  ====================================

The last column assumes a normal spread and counts only the low side. The row stays marginal with the lower npn share, because the other terms alone leave just 2.0 sigma of room.

If the npn share scales with 1/sqrt(N) for an N:8N array, the hand value of 0.81% at 4:32 needs N of at least 7.3 to reach 0.6%. An 8:64 array then gives 0.57% at -40 C and 0.74% at 27 C. The 30-seed figure alone would allow 6:48 (0.59%), but it sits 11% below the model's expectation and should not set the size. An 8:64 array has 72 units instead of 36, so it grows from the architecture's estimate of about 3,000 um2 to about 6,000 um2 if its area follows the unit count. No array other than 4:32 was simulated.

Not covered
-----------

Only the npn pair was simulated, with ideal current sources. A1's offset, the M1:M2 mirror, M3, the output mirror and the resistors were not simulated, and neither was the block at ss_cold_fastpassives, which has no netlist yet. The 0.89% for the other terms is the architecture's estimate and not a result of this study. The resistor values and Vbg = 0.6 V are the architecture's first sizing, not simulated values.
