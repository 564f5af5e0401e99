* mirror_cc_p2x2x2: three equal PMOS groups of two units in two rows, gates on G with no diode, a dummy at each row end
.subckt mirror_cc_p2x2x2 REF OUT1 OUT2 G S VDD
XMA1 REF G S VDD sg13_lv_pmos w=20u l=10u ng=2
XMA2 REF G S VDD sg13_lv_pmos w=20u l=10u ng=2
XMB1 OUT1 G S VDD sg13_lv_pmos w=20u l=10u ng=2
XMB2 OUT1 G S VDD sg13_lv_pmos w=20u l=10u ng=2
XMC1 OUT2 G S VDD sg13_lv_pmos w=20u l=10u ng=2
XMC2 OUT2 G S VDD sg13_lv_pmos w=20u l=10u ng=2
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=20u l=10u ng=2
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=20u l=10u ng=2
XMD3 VDD VDD VDD VDD sg13_lv_pmos w=20u l=10u ng=2
XMD4 VDD VDD VDD VDD sg13_lv_pmos w=20u l=10u ng=2
.ends
