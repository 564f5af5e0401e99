* Stand-in for cap_array_2x8 with unequal groups (eight units on A, six on B), so that the
* caparray bench shows which group it measures. A test input, never signed off.
.subckt cap_array_2x8 A B VSS
XCA1 A VSS cap_cmim w=9.1u l=9.1u
XCA2 A VSS cap_cmim w=9.1u l=9.1u
XCA3 A VSS cap_cmim w=9.1u l=9.1u
XCA4 A VSS cap_cmim w=9.1u l=9.1u
XCA5 A VSS cap_cmim w=9.1u l=9.1u
XCA6 A VSS cap_cmim w=9.1u l=9.1u
XCA7 A VSS cap_cmim w=9.1u l=9.1u
XCA8 A VSS cap_cmim w=9.1u l=9.1u
XCB1 B VSS cap_cmim w=9.1u l=9.1u
XCB2 B VSS cap_cmim w=9.1u l=9.1u
XCB3 B VSS cap_cmim w=9.1u l=9.1u
XCB4 B VSS cap_cmim w=9.1u l=9.1u
XCB5 B VSS cap_cmim w=9.1u l=9.1u
XCB6 B VSS cap_cmim w=9.1u l=9.1u
.ends
