scref switch leakage: the switches of one capacitor off across X, as in phase 1 for Cb and phase 2 for Ca
* Ca sits on X through its PMOS, so its NMOS to VSS is off with X on its drain; Cb is grounded, so its PMOS
* is off with X on its source and well. The switch lines are those of cells/scref.spice.
Vdd vdd 0 {vdd}
Vx x 0 0.6
Vplate_on_x plate_on_x 0 0.6
Vplate_grounded plate_grounded 0 0
XSB_1 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XSB_2 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XSB_3 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XSB_4 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XSB_5 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XSB_6 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XSB_7 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XSB_8 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XSB_9 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XSB_10 plate_grounded vdd x x sg13_lv_pmos w=1u l=0.3u ng=1
XGA plate_on_x 0 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

.control
set num_threads=1
op
* current that the plate sources pull through each off switch
let pmos_off_na = 1e9 * abs(i(vplate_grounded))
let nmos_off_na = 1e9 * abs(i(vplate_on_x))
print pmos_off_na nmos_off_na
.endc
.end
