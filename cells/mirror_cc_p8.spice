* mirror_cc_p8: PMOS mirror 1:1, eight units a side in two rows, a dummy at each row end
.subckt mirror_cc_p8 REF OUT S VDD
XMA1 REF REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMA2 REF REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMA3 REF REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMA4 REF REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMA5 REF REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMA6 REF REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMA7 REF REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMA8 REF REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMB1 OUT REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMB2 OUT REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMB3 OUT REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMB4 OUT REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMB5 OUT REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMB6 OUT REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMB7 OUT REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMB8 OUT REF S VDD sg13_lv_pmos w=3u l=2u ng=2
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=3u l=2u ng=2
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=3u l=2u ng=2
XMD3 VDD VDD VDD VDD sg13_lv_pmos w=3u l=2u ng=2
XMD4 VDD VDD VDD VDD sg13_lv_pmos w=3u l=2u ng=2
.ends
