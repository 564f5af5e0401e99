* pair_cc_n2x60: NMOS cross-coupled pair, two units a device in two rows, a dummy at each row end
* each unit is one chain of six 6/10 um fingers, a 6/60 um device
.subckt pair_cc_n2x60 GA GB DA DB S VSS
XMA1_1 DA GA a1_1 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA1_2 a1_1 GA a1_2 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA1_3 a1_2 GA a1_3 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA1_4 a1_3 GA a1_4 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA1_5 a1_4 GA a1_5 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA1_6 a1_5 GA S VSS sg13_lv_nmos w=6u l=10u ng=1
XMA2_1 DA GA a2_1 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA2_2 a2_1 GA a2_2 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA2_3 a2_2 GA a2_3 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA2_4 a2_3 GA a2_4 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA2_5 a2_4 GA a2_5 VSS sg13_lv_nmos w=6u l=10u ng=1
XMA2_6 a2_5 GA S VSS sg13_lv_nmos w=6u l=10u ng=1
XMB1_1 DB GB b1_1 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB1_2 b1_1 GB b1_2 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB1_3 b1_2 GB b1_3 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB1_4 b1_3 GB b1_4 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB1_5 b1_4 GB b1_5 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB1_6 b1_5 GB S VSS sg13_lv_nmos w=6u l=10u ng=1
XMB2_1 DB GB b2_1 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB2_2 b2_1 GB b2_2 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB2_3 b2_2 GB b2_3 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB2_4 b2_3 GB b2_4 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB2_5 b2_4 GB b2_5 VSS sg13_lv_nmos w=6u l=10u ng=1
XMB2_6 b2_5 GB S VSS sg13_lv_nmos w=6u l=10u ng=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=36u l=10u ng=6
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=36u l=10u ng=6
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=36u l=10u ng=6
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=36u l=10u ng=6
.ends
