* mirror_cc_n2x8: NMOS mirror 1:4, two reference and eight output units in two rows, a dummy at each row end
.subckt mirror_cc_n2x8 REF OUT S VSS
XMA1 REF REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMA2 REF REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMB1 OUT REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMB2 OUT REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMB3 OUT REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMB4 OUT REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMB5 OUT REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMB6 OUT REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMB7 OUT REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMB8 OUT REF S VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends
