bandgap temperature sweep: VBG at 27 C and every VBG value of the sweep as its own figure
Vdd vdd 0 {vdd}
Xbg vdd 0 vbg pbias bandgap
.nodeset v(vbg)=0.6 v(pbias)={vdd-0.55} v(xbg.s)={vdd} v(xbg.sb)=0

.control
set num_threads=1
set numdgt=12
option klu rshunt=1e14 reltol=1e-5

* The sweep starts from the 27 C point as in the bench, so that both land on the same values within reltol
option temp=27
op
let vbg_27 = v(vbg)
print vbg_27

dc temp -40 125 5
let index = 0
while index < length(v(vbg))
  let vbg_sweep = v(vbg)[index]
  print vbg_sweep
  let index = index + 1
end
.endc
.end
