* pair_cc_n2x20_ring2000: NMOS cross-coupled pair, two units of twenty 0.5 um fingers a device in two rows,
* a dummy at each row end, inside a ptap ring 2 um wide
.subckt pair_cc_n2x20_ring2000 GA GB DA DB S VSS
XMA1 DA GA S VSS sg13_lv_nmos w=10u l=1u ng=20
XMA2 DA GA S VSS sg13_lv_nmos w=10u l=1u ng=20
XMB1 DB GB S VSS sg13_lv_nmos w=10u l=1u ng=20
XMB2 DB GB S VSS sg13_lv_nmos w=10u l=1u ng=20
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=20
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=20
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=20
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=20
.ends
