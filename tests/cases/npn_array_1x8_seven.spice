* Stand-in for npn_array_1x8 with one unit of side 2 left out (1:7), so that the npnarray bench
* sees a lost unit. A test input, never signed off.
.subckt npn_array_1x8 C1 E1 C2 E2 VSS
XQ1_1 C1 C1 E1 VSS npn13G2 Nx=1
XQ2_1 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_2 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_3 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_4 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_5 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_6 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_7 C2 C2 E2 VSS npn13G2 Nx=1
.ends
