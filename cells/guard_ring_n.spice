* guard_ring_n: one PMOS inside an ntap ring in NWell
.subckt guard_ring_n D G S VDD
XM1 D G S VDD sg13_lv_pmos w=1u l=0.5u ng=1
.ends
