* mirror_cc_n4_l1005: NMOS mirror 1:1, four units a side in one row, l of an odd number of 5 nm steps
.subckt mirror_cc_n4_l1005 REF OUT S VSS
XMA1 REF REF S VSS sg13_lv_nmos w=2u l=1.005u ng=2
XMA2 REF REF S VSS sg13_lv_nmos w=2u l=1.005u ng=2
XMA3 REF REF S VSS sg13_lv_nmos w=2u l=1.005u ng=2
XMA4 REF REF S VSS sg13_lv_nmos w=2u l=1.005u ng=2
XMB1 OUT REF S VSS sg13_lv_nmos w=2u l=1.005u ng=2
XMB2 OUT REF S VSS sg13_lv_nmos w=2u l=1.005u ng=2
XMB3 OUT REF S VSS sg13_lv_nmos w=2u l=1.005u ng=2
XMB4 OUT REF S VSS sg13_lv_nmos w=2u l=1.005u ng=2
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1.005u ng=2
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1.005u ng=2
.ends
