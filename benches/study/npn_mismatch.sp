npn13G2 1:8 pair of the bandgap core, 4 and 32 units, 1 uA a side

* Q1, four units at node a
I1 0 a 1u
XQ1_1 a a 0 0 npn13G2 Nx=1
XQ1_2 a a 0 0 npn13G2 Nx=1
XQ1_3 a a 0 0 npn13G2 Nx=1
XQ1_4 a a 0 0 npn13G2 Nx=1

* Q2, 32 units at node b
I2 0 b 1u
XQ2_1 b b 0 0 npn13G2 Nx=1
XQ2_2 b b 0 0 npn13G2 Nx=1
XQ2_3 b b 0 0 npn13G2 Nx=1
XQ2_4 b b 0 0 npn13G2 Nx=1
XQ2_5 b b 0 0 npn13G2 Nx=1
XQ2_6 b b 0 0 npn13G2 Nx=1
XQ2_7 b b 0 0 npn13G2 Nx=1
XQ2_8 b b 0 0 npn13G2 Nx=1
XQ2_9 b b 0 0 npn13G2 Nx=1
XQ2_10 b b 0 0 npn13G2 Nx=1
XQ2_11 b b 0 0 npn13G2 Nx=1
XQ2_12 b b 0 0 npn13G2 Nx=1
XQ2_13 b b 0 0 npn13G2 Nx=1
XQ2_14 b b 0 0 npn13G2 Nx=1
XQ2_15 b b 0 0 npn13G2 Nx=1
XQ2_16 b b 0 0 npn13G2 Nx=1
XQ2_17 b b 0 0 npn13G2 Nx=1
XQ2_18 b b 0 0 npn13G2 Nx=1
XQ2_19 b b 0 0 npn13G2 Nx=1
XQ2_20 b b 0 0 npn13G2 Nx=1
XQ2_21 b b 0 0 npn13G2 Nx=1
XQ2_22 b b 0 0 npn13G2 Nx=1
XQ2_23 b b 0 0 npn13G2 Nx=1
XQ2_24 b b 0 0 npn13G2 Nx=1
XQ2_25 b b 0 0 npn13G2 Nx=1
XQ2_26 b b 0 0 npn13G2 Nx=1
XQ2_27 b b 0 0 npn13G2 Nx=1
XQ2_28 b b 0 0 npn13G2 Nx=1
XQ2_29 b b 0 0 npn13G2 Nx=1
XQ2_30 b b 0 0 npn13G2 Nx=1
XQ2_31 b b 0 0 npn13G2 Nx=1
XQ2_32 b b 0 0 npn13G2 Nx=1

* Every instance draws its own area in the kit's mismatch model, so each unit is a separate line.
* A multiplier on the subcircuit would give all its units one draw.
.control
set num_threads=1

option temp=-40
op
let dvbe_m40 = v(a) - v(b)
let vbe1_m40 = v(a)
print dvbe_m40 vbe1_m40

option temp=27
op
let dvbe_27 = v(a) - v(b)
let vbe1_27 = v(a)
print dvbe_27 vbe1_27
.endc
.end
