Bandgap at the crossings of the corner ranges
=============================================

The bandgap's five named corners combine the transistor, passive, supply and temperature ranges in five
ways only. An earlier run of the start-up bench at six other crossings, on the schematic of commit 09fccc0,
found the start-up slower than the 20 us row wherever transistors and resistors were both slow and cold
(sukprim design review, finding R4-7). The limits then gained the sixth corner ss_cold_slowpassives, and the
start-up gained a diode clamp on PBIAS and a tie from A1's load gate N1 to PBIAS, both on only while the kick
is on (bandgap notes, section Start-up at the sixth corner). This study runs both bandgap benches again at
those crossings and at the six named corners, on the schematic and on the extracted netlist of the mend.

This is the bandgap's part of the study that ``signoff/pending`` keeps open as ``sukprim:study:crossings``. The
row stays until scref's own benches have been run at the crossings too.

Runs
----

``benches/study/bandgap_crossings.py`` runs ``benches/bandgap_startup.sp`` (settled VBG, tail and settle time)
and ``benches/bandgap.sp`` (VBG, supply current, line and drift) at each point with nominal models, no
mismatch, one thread a run and two runs at a time. The kit has no diode section for fs and sf, so those points
take the typical one; the bandgap has no diode devices. Both runs used the script of commit 40113d5:

* schematic: ``cells/bandgap.spice`` at 40113d5 (the netlist of 463d9bc), run folder
  ``build/study/bandgap_crossings/20261224-221532``, 201 s;
* extracted: the netlist that ``signoff run signoff/bandgap.toml`` extracted at 463d9bc, copied out of its
  run folder, run folder ``build/study/bandgap_crossings/20261224-222108``, 324 s.

Start-up
--------

All points at 1.08 V. The column before the mend is the run at 09fccc0 that found R4-7 (schematic, before the
devices became chains and before the layout).

====================  ===  ========  =====  ================  ===================  ===================
Point                 MOS  Passives  Temp   Before (09fccc0)  Schematic (463d9bc)  Extracted (463d9bc)
====================  ===  ========  =====  ================  ===================  ===================
ss_cold_typ           ss   typ       -40 C  20.25 us          16.46 us             16.97 us
fs_cold_typ           fs   typ       -40 C  20.33 us          15.83 us             16.37 us
fs_cold_slowpassives  fs   wcs       -40 C  20.97 us          16.03 us             19.23 us
ss_cold_slowpassives  ss   wcs       -40 C  21.05 us          16.66 us             17.20 us
sf_cold_typ           sf   typ       -40 C  19.19 us          15.91 us             16.33 us
ff_hot_fastpassives   ff   bcs       125 C  16.87 us          17.33 us             15.13 us
====================  ===  ========  =====  ================  ===================  ===================

On the schematic every crossing keeps at least 13% of the 20 us row, and the hot one with fast passives is
the slowest. After extraction the slowest is fs_cold_slowpassives at 19.23 us, 4% inside the row, which binds
only at the named corners. At those corners the script reads 13.51 us (tt), 15.66 us (ss_hot), 13.75 us
(ff_cold), 16.19 us (ss_cold_fastpassives), 13.79 us (ff_hot_slowpassives) and 16.66 us
(ss_cold_slowpassives) on the schematic. On the extracted netlist it reads 17.01, 17.95, 14.13, 16.75, 17.95
and 17.20 us, the figures of ``signoff run`` at 463d9bc to the digits printed.

Bandgap bench
-------------

=====================  =========  ========  ========  ========  =========  ========  ========  ========
Point                  VBG, sch.  Supply    Line      Drift     VBG, ext.  Supply    Line      Drift
=====================  =========  ========  ========  ========  =========  ========  ========  ========
ss_cold_typ            0.60051 V  10.14 uA  0.0014%   0.185%    0.60051 V  10.14 uA  0.0014%   0.185%
fs_cold_typ            0.60045 V  10.35 uA  0.0115%   0.331%    0.60046 V  10.35 uA  0.0115%   0.332%
fs_cold_slowpassives   0.60295 V  9.56 uA   0.0124%   0.653%    0.60295 V  9.56 uA   0.0126%   0.657%
ss_cold_slowpassives   0.60300 V  9.36 uA   0.0023%   0.464%    0.60300 V  9.36 uA   0.0024%   0.466%
sf_cold_typ            0.59950 V  10.20 uA  0.0018%   0.406%    0.59953 V  10.20 uA  0.0018%   0.394%
ff_hot_fastpassives    0.59545 V  11.07 uA  0.0227%   0.606%    0.59563 V  11.08 uA  0.0223%   0.586%
=====================  =========  ========  ========  ========  =========  ========  ========  ========

Every crossing lies within the bandgap's rows, though these rows bind only at the named corners. The closest
are VBG at ff_hot_fastpassives, 0.45 mV (schematic) and 0.63 mV (extracted) above the 0.595 V floor of
vbg_spread, and drift at fs_cold_slowpassives, 0.657% against 0.8% after extraction.

Mismatch
--------

``benches/study/bandgap_sigma.py`` runs the operating point of ``benches/study/bandgap_budget.sp`` at
ss_cold_fastpassives with the kit's mismatch models for seeds 10001 to 10200, apart from the seeds 1 to 30
that signoff draws, and gives sigma over mean of VBG with a 90% interval from the chi-square distribution
of the sample variance. The per-seed results are committed as ``tests/cases/bandgap_sigma_schematic.csv``
and ``tests/cases/bandgap_sigma_extracted.csv``.

==========================================  ========  ==========  =====================  ==================
Draw                                        Samples   Sigma/mean  90% interval           Source
==========================================  ========  ==========  =====================  ==================
signoff, extracted, seeds 1 to 30           30        0.595%                             signoff at 463d9bc
study, schematic, seeds 10001 to 10200      200       0.549%      0.507 to 0.598%        40113d5, 133 s
study, extracted, seeds 10001 to 10200      199       0.538%      0.497 to 0.586%        463d9bc, 291 s
study at 09fccc0, schematic, 9001 to 9200   200       0.524%      0.484 to 0.571%        finding R4-7
==========================================  ========  ==========  =====================  ==================

The schematic's 200-sample figure is over the 0.54% that would leave sigma_cold 10% of room, and
``tests/misses.txt`` lists it. In the extracted run, seed 10146 found no operating point from the deck's
nodeset, so the script failed that run and left it out. With PBIAS set 0.5 or 0.6 V under the supply
instead of 0.55 V the same deck reads 0.598229 V for it, and with that value the 200 samples give 0.536%. The
signoff draw of 30 samples reads 0.595%, 0.9% inside the row, and is within the spread that the chi-square
distribution gives a 30-sample figure of a design near 0.54% (the 90% range of such a figure is 0.42 to 0.65%).
