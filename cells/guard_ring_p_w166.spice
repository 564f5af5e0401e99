* guard_ring_p_w166: one NMOS inside a ptap ring 1.66 um wide, five contact rows a side
.subckt guard_ring_p_w166 D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends
