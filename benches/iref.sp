scref iref testbench: Iref, ripple, supply current, gate ripple and the M5 to M11 split with the clock at {fref}
.include $ROOT/benches/clock.inc

Vdd vdd 0 {vdd}
Vout iout 0 0.6
Xref vdd 0 phi1 phi2 iout vbg scref

* Start near the operating point: X at the foot of its sawtooth, and M5's gate where a diode-connected replica
* of M5 carries the expected Iref. That is 2 VBG Fref times a group's capacitance, 944 fF of MIM at tt
* scaled by the passives' corner as an rppd unit reads it (the kit moves the cap and resistor corners together)
* and 56 fF more that the switches add, as read off a settled run at tt.
.param x_start=0.6 g5_start={vdd - 0.55} mim_ff=944 switch_ff=56 unit_ohm=5208.36
.ic v(xref.x)={x_start} v(xref.g5)={g5_start}
.nodeset v(vbg)=0.6 v(xref.pbias)={vdd - 0.55} v(xref.xbg.s)={vdd} v(xref.xbg.sb)=0
.nodeset v(replica_gate)={vdd - 0.55}
Vreplica replica_supply 0 {vdd}
XMR1 replica_gate replica_gate replica_supply replica_supply sg13_lv_pmos w=20u l=8u ng=1 mm_ok=0
XMR2 replica_gate replica_gate replica_supply replica_supply sg13_lv_pmos w=20u l=8u ng=1 mm_ok=0
XMR3 replica_gate replica_gate replica_supply replica_supply sg13_lv_pmos w=20u l=8u ng=1 mm_ok=0
XMR4 replica_gate replica_gate replica_supply replica_supply sg13_lv_pmos w=20u l=8u ng=1 mm_ok=0
Vcorner corner 0 1
XRcorner corner 0 0 rppd w=1u l=20u mm_ok=0
* a twin unit with mismatch on; the two differ only in a mismatch sample
Vtwin twin 0 1
XRtwin twin 0 0 rppd w=1u l=20u
Breplica replica_gate 0 I = {2e-15 * fref * 0.6} * ({mim_ff / unit_ohm} / abs(i(Vcorner)) + {switch_ff})

* breakpoints every 1 ns over the last clock period, for the ripple
.param ripple_start=1
Vtick tick 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0 27n 1 28n 0 29n 1 30n 0 31n 1 32n 0 33n 1 34n 0 35n 1 36n 0 37n 1 38n 0 39n 1 40n 0 41n 1 42n 0 43n 1 44n 0 45n 1 46n 0 47n 1 48n 0 49n 1 50n 0 51n 1 52n 0 53n 1 54n 0 55n 1 56n 0 57n 1 58n 0 59n 1 60n 0 61n 1 62n 0 63n 1 64n 0 65n 1 66n 0 67n 1 68n 0 69n 1 70n 0 71n 1 72n 0 73n 1 74n 0 75n 1 76n 0 77n 1 78n 0 79n 1 80n 0 81n 1 82n 0 83n 1 84n 0 85n 1 86n 0 87n 1 88n 0 89n 1 90n 0 91n 1 92n 0 93n 1 94n 0 95n 1 96n 0 97n 1 98n 0 99n 1 100n 0) td={ripple_start}
Rtick tick 0 1meg

.save v(xref.x) v(xref.g5) v(xref.g11) i(vout) i(vdd) v(vbg) v(replica_gate) i(vcorner) i(vtwin)
.save @n.xref.xm5_1.nsg13_lv_pmos[ids] @n.xref.xm5_2.nsg13_lv_pmos[ids]
.save @n.xref.xm5_3.nsg13_lv_pmos[ids] @n.xref.xm5_4.nsg13_lv_pmos[ids]

.control
set num_threads=1
* A 10 Tohm shunt on every node lets the operating point converge at every corner and in every sample;
* with 100 Tohm, as the bandgap bench has, tt found none.
option klu rshunt=1e13

op

* Means over whole periods after the settling time. A mismatch sample only needs the mean current, so it
* settles for less and skips the ripple window. The hot corners settle slowest, with A2's loop near 70 kHz. signoff sets a seed in every run, so a sample is told apart
* by the twin resistor units, which differ only when mismatch is on. Vectors stay in the plot that made
* them, so the times go on as variables.
let fref = 10e6
let settle = 5u
let periods = 10
let sample = abs(i(Vtwin) / i(Vcorner) - 1) gt 1e-6
if sample
  let settle = 3u
  let periods = 5
end
let stop = settle + periods / fref
let ripple_start = stop - 1 / fref
set sample = $&sample
set settle = $&settle
set stop = $&stop
set ripple_start = $&ripple_start

* PHI2 is high at t = 0 with Cb charged to X, which is where X stands just after Cb joined it, half the
* sawtooth VBG Ca / (Ca + Cx) under its mean (Ca 0.96 pF, Cx 20 pF)
let start_x = v(vbg) * (1 - 0.5 * 0.96 / 20.96)
let start_g5 = v(replica_gate)
alterparam x_start = $&start_x
alterparam g5_start = $&start_g5
if $sample
  alterparam ripple_start = 1
else
  alterparam ripple_start = $ripple_start
end
reset
option klu rshunt=1e13

tran 10n $stop 0 10n
meas tran iout_mean avg i(vout) from=$settle to=$stop
meas tran idd_mean avg i(vdd) from=$settle to=$stop
let im5 = @n.xref.xm5_1.nsg13_lv_pmos[ids] + @n.xref.xm5_2.nsg13_lv_pmos[ids] + @n.xref.xm5_3.nsg13_lv_pmos[ids] + @n.xref.xm5_4.nsg13_lv_pmos[ids]
meas tran im5_mean avg im5 from=$settle to=$stop
meas tran vbg_v avg v(vbg) from=$settle to=$stop

* the IOUT source sinks the output current and the supply sources its own, so only the latter reads negative
let iref_ua = 1e6 * iout_mean
let isupply_ua = -1e6 * idd_mean
let split_pct = 100 * abs(abs(im5_mean / iout_mean) - 1)
if $sample
  print iref_ua isupply_ua vbg_v
else
  meas tran iout_pp pp i(vout) from=$ripple_start to=$stop
  meas tran gate_pp pp v(xref.g5) from=$ripple_start to=$stop
  let ripple_pct = 100 * iout_pp / abs(iout_mean)
  let gate_ripple_mv = 1e3 * gate_pp
  print iref_ua ripple_pct isupply_ua gate_ripple_mv split_pct vbg_v
end
.endc
.end
