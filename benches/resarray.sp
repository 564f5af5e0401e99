resarray testbench: the same current through every group of the matched resistor arrays
* ratio_err_pct compares each group's resistance with the first group's, scaled by their drawn unit counts
* signoff sets vdd at each corner; the deck does not define it, since a later .param would win over signoff's

Vsupply vdd 0 {vdd}

* res_array_2x4: A and B, four units in series each, 20 uA
IA_2x4 vdd a1_2x4 20u
IB_2x4 vdd b1_2x4 20u
X2x4 a1_2x4 0 b1_2x4 0 0 res_array_2x4

* res_array_bandgap: R1 48, R2A 402, R2B 402 and R3 232 units in series, 1 uA, about the bandgap's branch current
IR1_bg vdd r1_bg 1u
IR2A_bg vdd r2a_bg 1u
IR2B_bg vdd r2b_bg 1u
IR3_bg vdd r3_bg 1u
Xbg r1_bg 0 r2a_bg 0 r2b_bg 0 r3_bg 0 0 res_array_bandgap

.control
set num_threads=1
option reltol=1e-6
op
let ra_2x4 = v(a1_2x4) / 20u
let rb_2x4 = v(b1_2x4) / 20u
let r1_bg = v(r1_bg) / 1u
let r2a_bg = v(r2a_bg) / 1u
let r2b_bg = v(r2b_bg) / 1u
let r3_bg = v(r3_bg) / 1u
print ra_2x4 rb_2x4 r1_bg r2a_bg r2b_bg r3_bg

* B against A in res_array_2x4, then R1, R2B and R3 against R2A in res_array_bandgap
let ratio_err_pct = abs(100 * (rb_2x4 / ra_2x4 - 1))
print ratio_err_pct
let ratio_err_pct = abs(100 * ((r1_bg / r2a_bg) / (48 / 402) - 1))
print ratio_err_pct
let ratio_err_pct = abs(100 * (r2b_bg / r2a_bg - 1))
print ratio_err_pct
let ratio_err_pct = abs(100 * ((r3_bg / r2a_bg) / (232 / 402) - 1))
print ratio_err_pct
.endc
.end
