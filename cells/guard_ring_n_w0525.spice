* guard_ring_n_w0525: one PMOS inside an ntap ring 0.525 um wide in NWell
.subckt guard_ring_n_w0525 D G S VDD
XM1 D G S VDD sg13_lv_pmos w=1u l=0.5u ng=1
.ends
