caparray testbench: AC current into each group of the unit capacitor arrays at 1 MHz
* signoff sets vdd at each corner; the deck does not define it, since a later .param would win over signoff's

* Top plates sit at half the supply. One group is driven at a time while the other is held at
* AC ground through its source, as in the SC resistor, where the idle capacitor is shorted.
Xc2x8 a_2x8 b_2x8 0 cap_array_2x8
Va_2x8 a_2x8 0 dc {vdd/2} ac 1
Vb_2x8 b_2x8 0 dc {vdd/2} ac 0

Xc2x32 a_2x32 b_2x32 0 cap_array_2x32
Va_2x32 a_2x32 0 dc {vdd/2} ac 1
Vb_2x32 b_2x32 0 dc {vdd/2} ac 0

Xc2x4 a_2x4 b_2x4 0 cap_array_2x4
Va_2x4 a_2x4 0 dc {vdd/2} ac 1
Vb_2x4 b_2x4 0 dc {vdd/2} ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e6

* group A driven
ac lin 1 1meg 1meg
let cap_a_2x8_ff = -imag(i(Va_2x8)) / omega * 1e15
let cap_a_2x32_ff = -imag(i(Va_2x32)) / omega * 1e15
let cap_a_2x4_ff = -imag(i(Va_2x4)) / omega * 1e15

* group B driven
alter @Va_2x8[acmag] = 0
alter @Vb_2x8[acmag] = 1
alter @Va_2x32[acmag] = 0
alter @Vb_2x32[acmag] = 1
alter @Va_2x4[acmag] = 0
alter @Vb_2x4[acmag] = 1
ac lin 1 1meg 1meg
let cap_b_2x8_ff = -imag(i(Vb_2x8)) / omega * 1e15
let cap_b_2x32_ff = -imag(i(Vb_2x32)) / omega * 1e15
let cap_b_2x4_ff = -imag(i(Vb_2x4)) / omega * 1e15

let cap_a_2x8_ff = ac1.cap_a_2x8_ff
let cap_a_2x32_ff = ac1.cap_a_2x32_ff
let cap_a_2x4_ff = ac1.cap_a_2x4_ff
print cap_a_2x8_ff cap_b_2x8_ff cap_a_2x32_ff cap_b_2x32_ff cap_a_2x4_ff cap_b_2x4_ff
let ratio_err_pct = abs(100 * (cap_a_2x8_ff / cap_b_2x8_ff - 1))
print ratio_err_pct
let ratio_err_pct = abs(100 * (cap_a_2x32_ff / cap_b_2x32_ff - 1))
print ratio_err_pct
let ratio_err_pct = abs(100 * (cap_a_2x4_ff / cap_b_2x4_ff - 1))
print ratio_err_pct
.endc
.end
