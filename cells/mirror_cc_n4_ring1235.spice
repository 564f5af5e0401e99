* mirror_cc_n4_ring1235: mirror_cc_n4 inside a ptap ring 1.235 um wide
.subckt mirror_cc_n4_ring1235 REF OUT S VSS
XMA1 REF REF S VSS sg13_lv_nmos w=2u l=1u ng=2
XMA2 REF REF S VSS sg13_lv_nmos w=2u l=1u ng=2
XMA3 REF REF S VSS sg13_lv_nmos w=2u l=1u ng=2
XMA4 REF REF S VSS sg13_lv_nmos w=2u l=1u ng=2
XMB1 OUT REF S VSS sg13_lv_nmos w=2u l=1u ng=2
XMB2 OUT REF S VSS sg13_lv_nmos w=2u l=1u ng=2
XMB3 OUT REF S VSS sg13_lv_nmos w=2u l=1u ng=2
XMB4 OUT REF S VSS sg13_lv_nmos w=2u l=1u ng=2
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
.ends
