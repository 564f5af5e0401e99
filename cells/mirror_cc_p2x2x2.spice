* mirror_cc_p2x2x2: three equal PMOS groups of two units in two rows, gates on G with no diode, a dummy at each row end
* each unit is two parallel chains of two 10/10 um fingers, a 20/20 um device
.subckt mirror_cc_p2x2x2 REF OUT1 OUT2 G S VDD
XMA1_1 REF G a1_1 VDD sg13_lv_pmos w=10u l=10u ng=1
XMA1_2 a1_1 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMA1_3 REF G a1_2 VDD sg13_lv_pmos w=10u l=10u ng=1
XMA1_4 a1_2 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMA2_1 REF G a2_1 VDD sg13_lv_pmos w=10u l=10u ng=1
XMA2_2 a2_1 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMA2_3 REF G a2_2 VDD sg13_lv_pmos w=10u l=10u ng=1
XMA2_4 a2_2 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMB1_1 OUT1 G b1_1 VDD sg13_lv_pmos w=10u l=10u ng=1
XMB1_2 b1_1 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMB1_3 OUT1 G b1_2 VDD sg13_lv_pmos w=10u l=10u ng=1
XMB1_4 b1_2 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMB2_1 OUT1 G b2_1 VDD sg13_lv_pmos w=10u l=10u ng=1
XMB2_2 b2_1 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMB2_3 OUT1 G b2_2 VDD sg13_lv_pmos w=10u l=10u ng=1
XMB2_4 b2_2 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMC1_1 OUT2 G c1_1 VDD sg13_lv_pmos w=10u l=10u ng=1
XMC1_2 c1_1 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMC1_3 OUT2 G c1_2 VDD sg13_lv_pmos w=10u l=10u ng=1
XMC1_4 c1_2 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMC2_1 OUT2 G c2_1 VDD sg13_lv_pmos w=10u l=10u ng=1
XMC2_2 c2_1 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMC2_3 OUT2 G c2_2 VDD sg13_lv_pmos w=10u l=10u ng=1
XMC2_4 c2_2 G S VDD sg13_lv_pmos w=10u l=10u ng=1
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XMD3 VDD VDD VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XMD4 VDD VDD VDD VDD sg13_lv_pmos w=40u l=10u ng=4
.ends
