* pair_cc_n4: NMOS cross-coupled pair, four units a device in two rows, a dummy at each row end
.subckt pair_cc_n4 GA GB DA DB S VSS
XMA1 DA GA S VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMA2 DA GA S VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMA3 DA GA S VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMA4 DA GA S VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMB1 DB GB S VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMB2 DB GB S VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMB3 DB GB S VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMB4 DB GB S VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1
.ends
