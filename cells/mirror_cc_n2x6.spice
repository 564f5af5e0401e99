* mirror_cc_n2x6: NMOS mirror 1:3 at the kit's minimum length, two reference and six output units in two rows
.subckt mirror_cc_n2x6 REF OUT S VSS
XMA1 REF REF S VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMA2 REF REF S VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMB1 OUT REF S VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMB2 OUT REF S VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMB3 OUT REF S VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMB4 OUT REF S VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMB5 OUT REF S VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMB6 OUT REF S VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=2
.ends
