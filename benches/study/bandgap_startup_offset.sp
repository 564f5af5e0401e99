bandgap start-up with A1's offset forced: supply ramped from 0 V to its corner value in 10 us, every node discharged
* the study netlist holds VOS in series with the gates of XMA2 and XMA2C, and the script sets vos
Vdd vdd 0 pwl(0 0 10u {vdd})
Xbg vdd 0 vbg pbias bandgap

.control
set num_threads=1
option klu
* no initial conditions, as in benches/bandgap_startup.sp
tran 20n 60u

* settled value and settle time
* meas prints its window on the result line, which runner.parse rejects, so the figures are printed again
meas tran vbg_mean avg v(vbg) from=50u to=60u
let vbg_settled_v = vbg_mean
let outside = abs(v(vbg) / vbg_mean - 1) gt 0.01
let settle_us = vecmax(time * outside) * 1e6
print vbg_settled_v settle_us
.endc
.end
