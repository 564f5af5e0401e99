* pair_cc_n2_l1005: NMOS cross-coupled pair, two units a device in two rows, l of an odd number of 5 nm steps
.subckt pair_cc_n2_l1005 GA GB DA DB S VSS
XMA1 DA GA S VSS sg13_lv_nmos w=2.5u l=1.005u ng=1
XMA2 DA GA S VSS sg13_lv_nmos w=2.5u l=1.005u ng=1
XMB1 DB GB S VSS sg13_lv_nmos w=2.5u l=1.005u ng=1
XMB2 DB GB S VSS sg13_lv_nmos w=2.5u l=1.005u ng=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=1.005u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=1.005u ng=1
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=1.005u ng=1
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=1.005u ng=1
.ends
