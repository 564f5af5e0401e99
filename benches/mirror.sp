mirror testbench: common-centroid mirrors with each output drain held at its reference drain voltage
* signoff sets vdd at each corner; the deck does not define it, since a later .param would win over signoff's

Vsupply vdd 0 {vdd}

* mirror_cc_n4, 1:1, 10 uA in
Iref_n4 vdd ref_n4 10u
Xn4 ref_n4 out_n4 0 0 mirror_cc_n4
Ehold_n4 hold_n4 0 ref_n4 0 1
Vsense_n4 hold_n4 out_n4 0

* mirror_cc_n2x8, 1:4, 5 uA in
Iref_n2x8 vdd ref_n2x8 5u
Xn2x8 ref_n2x8 out_n2x8 0 0 mirror_cc_n2x8
Ehold_n2x8 hold_n2x8 0 ref_n2x8 0 1
Vsense_n2x8 hold_n2x8 out_n2x8 0

* mirror_cc_n2x6, 1:3, 2 uA in
Iref_n2x6 vdd ref_n2x6 2u
Xn2x6 ref_n2x6 out_n2x6 0 0 mirror_cc_n2x6
Ehold_n2x6 hold_n2x6 0 ref_n2x6 0 1
Vsense_n2x6 hold_n2x6 out_n2x6 0

* mirror_cc_p1x2, 1:2, 1 uA out of the reference
Iref_p1x2 ref_p1x2 0 1u
Xp1x2 ref_p1x2 out_p1x2 vdd vdd mirror_cc_p1x2
Ehold_p1x2 hold_p1x2 0 ref_p1x2 0 1
Vsense_p1x2 out_p1x2 hold_p1x2 0

* mirror_cc_p8, 1:1, 10 uA out of the reference
Iref_p8 ref_p8 0 10u
Xp8 ref_p8 out_p8 vdd vdd mirror_cc_p8
Ehold_p8 hold_p8 0 ref_p8 0 1
Vsense_p8 out_p8 hold_p8 0

* mirror_cc_p2x2x2, 1:1:1, 5 uA out of the reference; G tied to REF here makes the reference a diode
Iref_p2x2x2 ref_p2x2x2 0 5u
Xp2x2x2 ref_p2x2x2 out1_p2x2x2 out2_p2x2x2 ref_p2x2x2 vdd vdd mirror_cc_p2x2x2
Ehold_p2x2x2 hold_p2x2x2 0 ref_p2x2x2 0 1
Vsense1_p2x2x2 out1_p2x2x2 hold_p2x2x2 0
Vsense2_p2x2x2 out2_p2x2x2 hold_p2x2x2 0

* ratio_err_pct is printed once for each output of each mirror. A mismatch statistic takes one value a run,
* so the signed ratio_pct is printed for mirror_cc_p8 alone, the arrangement of the block's output mirror.
.control
set num_threads=1
op
let current_ratio_n4 = i(Vsense_n4) / 10u
let current_ratio_n2x8 = i(Vsense_n2x8) / 5u
let current_ratio_n2x6 = i(Vsense_n2x6) / 2u
let current_ratio_p1x2 = i(Vsense_p1x2) / 1u
let current_ratio_p8 = i(Vsense_p8) / 10u
print current_ratio_n4 current_ratio_n2x8 current_ratio_n2x6 current_ratio_p1x2 current_ratio_p8
let ratio_err_pct = abs(100 * (current_ratio_n4 - 1))
print ratio_err_pct
let ratio_err_pct = abs(100 * (current_ratio_n2x8 / 4 - 1))
print ratio_err_pct
let ratio_err_pct = abs(100 * (current_ratio_n2x6 / 3 - 1))
print ratio_err_pct
let ratio_err_pct = abs(100 * (current_ratio_p1x2 / 2 - 1))
print ratio_err_pct
let ratio_pct = 100 * (current_ratio_p8 - 1)
let ratio_err_pct = abs(ratio_pct)
print ratio_pct ratio_err_pct
let current_ratio_p2x2x2_out1 = i(Vsense1_p2x2x2) / 5u
let current_ratio_p2x2x2_out2 = i(Vsense2_p2x2x2) / 5u
print current_ratio_p2x2x2_out1 current_ratio_p2x2x2_out2
let ratio_err_pct = abs(100 * (current_ratio_p2x2x2_out1 - 1))
print ratio_err_pct
let ratio_err_pct = abs(100 * (current_ratio_p2x2x2_out2 - 1))
print ratio_err_pct
.endc
.end
