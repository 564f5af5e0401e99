pair testbench: cross-coupled pairs with an ideal tail and equal load resistors, differential input swept about the common mode
* signoff sets vdd at each corner; the deck does not define it, since a later .param would win over signoff's

Vsupply vdd 0 {vdd}
Vdiff diff 0 0

* pair_cc_n4, 10 uA tail, loads to vdd; inputs at 0.43 V, then at 0.70 V
Vcm_n4 cm_n4 0 0.43
Ega_n4 ga_n4 cm_n4 diff 0 0.5
Egb_n4 gb_n4 cm_n4 diff 0 -0.5
Xn4 ga_n4 gb_n4 da_n4 db_n4 s_n4 0 pair_cc_n4
Rla_n4 vdd da_n4 50k
Rlb_n4 vdd db_n4 50k
Itail_n4 s_n4 0 10u

* pair_cc_p8, 10 uA tail, loads to ground; inputs at 0.3 V
Vcm_p8 cm_p8 0 0.3
Ega_p8 ga_p8 cm_p8 diff 0 0.5
Egb_p8 gb_p8 cm_p8 diff 0 -0.5
Xp8 ga_p8 gb_p8 da_p8 db_p8 s_p8 vdd pair_cc_p8
Rla_p8 da_p8 0 50k
Rlb_p8 db_p8 0 50k
Itail_p8 vdd s_p8 10u

* pair_cc_n2x60, the bandgap's A1 pair at about its own 1 uA tail, loads to vdd; inputs at 0.43 V, then at 0.70 V
Vcm_n2x60 cm_n2x60 0 0.43
Ega_n2x60 ga_n2x60 cm_n2x60 diff 0 0.5
Egb_n2x60 gb_n2x60 cm_n2x60 diff 0 -0.5
Xn2x60 ga_n2x60 gb_n2x60 da_n2x60 db_n2x60 s_n2x60 0 pair_cc_n2x60
Rla_n2x60 vdd da_n2x60 500k
Rlb_n2x60 vdd db_n2x60 500k
Itail_n2x60 s_n2x60 0 1u

* Vdiff is VGA - VGB, so the sweep value where the drains balance is the input offset.
* offset_mv is printed for pair_cc_n4 and pair_cc_n2x60 at both common modes and for pair_cc_p8. Each sweep's
* measures are printed before the next sweep, whose plot no longer holds them. A mismatch statistic takes one
* value a run, so the signed offset_signed_mv is printed once, for pair_cc_n4 at 0.70 V.
.control
set num_threads=1
dc Vdiff -30m 30m 0.1m
meas dc vos_n4_low when v(da_n4)=v(db_n4)
meas dc vos_p8 when v(da_p8)=v(db_p8)
meas dc vos_n2x60_low when v(da_n2x60)=v(db_n2x60)
let offset_mv = abs(1000 * vos_n4_low)
print offset_mv
let offset_mv = abs(1000 * vos_p8)
print offset_mv
let offset_mv = abs(1000 * vos_n2x60_low)
print offset_mv
alter Vcm_n4 dc=0.70
alter Vcm_n2x60 dc=0.70
dc Vdiff -30m 30m 0.1m
meas dc vos_n4_high when v(da_n4)=v(db_n4)
meas dc vos_n2x60_high when v(da_n2x60)=v(db_n2x60)
let offset_signed_mv = 1000 * vos_n4_high
let offset_mv = abs(offset_signed_mv)
print offset_signed_mv offset_mv
let offset_mv = abs(1000 * vos_n2x60_high)
print offset_mv
.endc
.end
