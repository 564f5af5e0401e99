bandgap start-up testbench: supply ramped from 0 V to its corner value in 10 us, every node discharged
* signoff sets vdd and the temperature of each corner; the deck defines neither, so that its own would not win

Vdd vdd 0 pwl(0 0 10u {vdd})
Xbg vdd 0 vbg pbias bandgap

.control
set num_threads=1
option klu
* no initial conditions: the operating point at t = 0 has the supply at 0 V, so every node starts at 0 V
tran 20n 60u
meas tran vbg_final_v avg v(vbg) from=50u to=60u
meas tran vbg_tail_pp pp v(vbg) from=50u to=60u
let tail_pct = 100 * vbg_tail_pp / vbg_final_v
* settle_us: the last sampled time at which VBG lies more than 1% from its settled value
let outside = abs(v(vbg) / vbg_final_v - 1) gt 0.01
let settle_us = vecmax(time * outside) * 1e6
print vbg_final_v tail_pct settle_us
.endc
.end
