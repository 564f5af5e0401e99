npnarray testbench: npn array test cells and unwired reference pairs of npn13G2 units, 1 uA into each side
* signoff sets vdd at each corner; the deck does not define it, since a later .param would win over signoff's

Vsupply vdd 0 {vdd}

* npn_array_1x8
I1_1x8 vdd c1_1x8 1u
I2_1x8 vdd c2_1x8 1u
X1x8 c1_1x8 0 c2_1x8 0 0 npn_array_1x8

* npn_array_4x32
I1_4x32 vdd c1_4x32 1u
I2_4x32 vdd c2_4x32 1u
X4x32 c1_4x32 0 c2_4x32 0 0 npn_array_4x32

* The kit's mismatch model gives every instance its own draw, so each reference unit is a line of
* its own and never a multiplier.

* reference pair of npn_array_1x8
Ir1_1x8 vdd r1_1x8 1u
Ir2_1x8 vdd r2_1x8 1u
XQ1_1x8_1 r1_1x8 r1_1x8 0 0 npn13G2 Nx=1
XQ2_1x8_1 r2_1x8 r2_1x8 0 0 npn13G2 Nx=1
XQ2_1x8_2 r2_1x8 r2_1x8 0 0 npn13G2 Nx=1
XQ2_1x8_3 r2_1x8 r2_1x8 0 0 npn13G2 Nx=1
XQ2_1x8_4 r2_1x8 r2_1x8 0 0 npn13G2 Nx=1
XQ2_1x8_5 r2_1x8 r2_1x8 0 0 npn13G2 Nx=1
XQ2_1x8_6 r2_1x8 r2_1x8 0 0 npn13G2 Nx=1
XQ2_1x8_7 r2_1x8 r2_1x8 0 0 npn13G2 Nx=1
XQ2_1x8_8 r2_1x8 r2_1x8 0 0 npn13G2 Nx=1

* reference pair of npn_array_4x32
Ir1_4x32 vdd r1_4x32 1u
Ir2_4x32 vdd r2_4x32 1u
XQ1_4x32_1 r1_4x32 r1_4x32 0 0 npn13G2 Nx=1
XQ1_4x32_2 r1_4x32 r1_4x32 0 0 npn13G2 Nx=1
XQ1_4x32_3 r1_4x32 r1_4x32 0 0 npn13G2 Nx=1
XQ1_4x32_4 r1_4x32 r1_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_1 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_2 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_3 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_4 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_5 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_6 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_7 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_8 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_9 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_10 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_11 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_12 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_13 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_14 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_15 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_16 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_17 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_18 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_19 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_20 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_21 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_22 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_23 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_24 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_25 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_26 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_27 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_28 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_29 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_30 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_31 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1
XQ2_4x32_32 r2_4x32 r2_4x32 0 0 npn13G2 Nx=1

* dvbe_err_pct is printed for npn_array_1x8, then npn_array_4x32. A mismatch statistic takes one
* value a run, so the signed dvbe_signed_pct is printed for npn_array_4x32 alone.
.control
set num_threads=1
op
let dvbe_1x8_mv = 1000 * (v(c1_1x8) - v(c2_1x8))
let dvbe_ref_1x8_mv = 1000 * (v(r1_1x8) - v(r2_1x8))
let dvbe_4x32_mv = 1000 * (v(c1_4x32) - v(c2_4x32))
let dvbe_ref_4x32_mv = 1000 * (v(r1_4x32) - v(r2_4x32))
print dvbe_1x8_mv dvbe_ref_1x8_mv dvbe_4x32_mv dvbe_ref_4x32_mv

let dvbe_err_pct = abs(100 * (dvbe_1x8_mv / dvbe_ref_1x8_mv - 1))
print dvbe_err_pct
let dvbe_signed_pct = 100 * (dvbe_4x32_mv / dvbe_ref_4x32_mv - 1)
let dvbe_err_pct = abs(dvbe_signed_pct)
print dvbe_signed_pct dvbe_err_pct
.endc
.end
