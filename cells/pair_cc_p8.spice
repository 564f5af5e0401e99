* pair_cc_p8: PMOS cross-coupled pair, eight units a device in two rows, a dummy at each row end
.subckt pair_cc_p8 GA GB DA DB S VDD
XMA1 DA GA S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMA2 DA GA S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMA3 DA GA S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMA4 DA GA S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMA5 DA GA S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMA6 DA GA S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMA7 DA GA S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMA8 DA GA S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMB1 DB GB S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMB2 DB GB S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMB3 DB GB S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMB4 DB GB S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMB5 DB GB S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMB6 DB GB S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMB7 DB GB S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMB8 DB GB S VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMD3 VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMD4 VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
.ends
