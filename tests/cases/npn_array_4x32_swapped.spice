* Stand-in for npn_array_4x32 with its sides swapped (32 units on C1, 4 on C2), so that the
* npnarray bench shows the sign of its error. A test input, never signed off.
.subckt npn_array_4x32 C1 E1 C2 E2 VSS
XQ1_1 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_2 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_3 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_4 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_5 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_6 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_7 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_8 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_9 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_10 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_11 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_12 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_13 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_14 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_15 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_16 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_17 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_18 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_19 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_20 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_21 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_22 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_23 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_24 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_25 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_26 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_27 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_28 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_29 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_30 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_31 C1 C1 E1 VSS npn13G2 Nx=1
XQ1_32 C1 C1 E1 VSS npn13G2 Nx=1
XQ2_1 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_2 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_3 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_4 C2 C2 E2 VSS npn13G2 Nx=1
.ends
