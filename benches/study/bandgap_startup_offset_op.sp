bandgap operating point with A1's offset forced, the reference for the start-up runs
Vdd vdd 0 {vdd}
Xbg vdd 0 vbg pbias bandgap

* Nodeset and options as in benches/bandgap.sp. Without them the op fails to converge at ss_cold_fastpassives
* with no offset and at ff_cold with 10 mV. They put this op about 0.4 mV above a transient without them.
.nodeset v(vbg)=0.6 v(pbias)={vdd-0.55} v(xbg.s)={vdd} v(xbg.sb)=0

.control
set num_threads=1
option klu rshunt=1e14 reltol=1e-5
op
let vbg_op_v = v(vbg)
let offset_v = v(xbg.b) - v(xbg.a)
print vbg_op_v offset_v
.endc
.end
