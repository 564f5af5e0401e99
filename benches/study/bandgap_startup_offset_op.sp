bandgap operating point with A1's offset forced, the reference for the start-up runs
Vdd vdd 0 {vdd}
Xbg vdd 0 vbg pbias bandgap

.control
set num_threads=1
option klu
op
let vbg_op_v = v(vbg)
let offset_v = v(xbg.b) - v(xbg.a)
print vbg_op_v offset_v
.endc
.end
