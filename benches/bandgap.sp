bandgap testbench: operating point, supply at 1.08, 1.2 and 1.32 V, 27 C, and temperature from -40 to 125 C
* signoff sets vdd and the temperature of each corner; the deck defines neither, so that its own would not win
Vdd vdd 0 {vdd}
Xbg vdd 0 vbg pbias bandgap

* The core also has a state with both diodes off, and Newton from all-zero sometimes fails at the cascode nodes.
* A nodeset on the two ports and on the start-up's S and SB starts it near the working point, with the kick,
* the clamp and the load tie off; the start-up bench has none. PBIAS starts 0.55 V under the supply: from
* 0.5 V one mismatch sample of the extracted netlist at ss_cold_fastpassives found no operating point.
.nodeset v(vbg)=0.6 v(pbias)={vdd-0.55} v(xbg.s)={vdd} v(xbg.sb)=0

* Twin rppd units, one with mismatch off. They differ only in a mismatch sample, which signoff can't otherwise
* tell from a corner run, since it sets a seed in both.
Vplain plain 0 1
XRplain plain 0 0 rppd w=1u l=20u mm_ok=0
Vtwin twin 0 1
XRtwin twin 0 0 rppd w=1u l=20u

.control
set num_threads=1
* KLU gives the same figures as the default solver on this deck in a third of the time. A 100 Tohm shunt on
* every node lets a fresh operating point converge in every corner and sample. At the default reltol the
* temperature sweep shows false steps of up to 0.08 mV, a twentieth of the drift (bandgap design notes, section Benches).
option klu rshunt=1e14 reltol=1e-5

* operating point at the corner
op
let vbg_v = v(vbg)
let isupply_ua = -i(Vdd) * 1e6
print vbg_v isupply_ua

* The sample rows read VBG alone, so a mismatch sample skips the sweeps.
let sample = abs(i(Vtwin) / i(Vplain) - 1) gt 1e-6
if sample
  echo mismatch sample, sweeps skipped
else
* supply at the corner's temperature; index 1 is 1.2 V
dc Vdd 1.08 1.32 0.12
let line_pct = 100 * (vecmax(v(vbg)) - vecmin(v(vbg))) / v(vbg)[1]
print line_pct

* 27 C, the third plot of the run (op2), which the sweep's plot reads back in full precision
option temp=27
op
let vbg_27 = v(vbg)

* temperature in 5 C steps at the corner's supply: -40, -10, 60, 90 and 125 C are among them, and 27 C joins from above
dc temp -40 125 5
let vbg_27 = op2.vbg_27
let vbg_m40 = v(vbg)[0]
let vbg_125 = v(vbg)[33]
let vbg_hi = vecmax(v(vbg))
let vbg_lo = vecmin(v(vbg))
let vbg_hi = (vbg_hi + vbg_27 + abs(vbg_hi - vbg_27)) / 2
let vbg_lo = (vbg_lo + vbg_27 - abs(vbg_lo - vbg_27)) / 2
let drift_pct = 100 * (vbg_hi - vbg_lo) / vbg_27
print vbg_m40 vbg_27 vbg_125 drift_pct
end
.endc
.end
