bandgap mismatch budget: VBG, Vbe1 and A1's input offset at the operating point
Vdd vdd 0 {vdd}
Xbg vdd 0 vbg pbias bandgap
.nodeset v(vbg)=0.6 v(pbias)={vdd-0.55} v(xbg.s)={vdd} v(xbg.sb)=0

.control
set num_threads=1
option klu rshunt=1e14 reltol=1e-5
op
let vbg_v = v(vbg)
let vbe1_v = v(xbg.a)
let offset_v = v(xbg.b) - v(xbg.a)
print vbg_v vbe1_v offset_v
.endc
.end
