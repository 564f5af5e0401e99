* guard_ring_p: one NMOS inside a ptap ring
.subckt guard_ring_p D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends
