* mirror_cc_p1x2: PMOS mirror 1:2 at the kit's minimum size, the reference unit in the middle of one row
.subckt mirror_cc_p1x2 REF OUT S VDD
XMA1 REF REF S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMB1 OUT REF S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMB2 OUT REF S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends
