* Stand-in for npn_array_1x8 with 493 ohm in the emitter of side 1. Its 1 uA lifts V(C1) by
* 0.493 mV, about 0.9 % of nf kT/q ln 8 at 27 C, inside the 1 % of the npnarray bench.
* A test input, never signed off.
.subckt npn_array_1x8 C1 E1 C2 E2 VSS
Remitter E1 E1_units 493
XQ1_1 C1 C1 E1_units VSS npn13G2 Nx=1
XQ2_1 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_2 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_3 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_4 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_5 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_6 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_7 C2 C2 E2 VSS npn13G2 Nx=1
XQ2_8 C2 C2 E2 VSS npn13G2 Nx=1
.ends
