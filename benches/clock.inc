* two-phase non-overlapping clock at {fref}, phases PHI1 and PHI2 at {vdd}; every scref bench includes it
.param fref=10e6 tno=3e-9

Vclock_control clock_control 0 0
Aclock clock_control clock clock_oscillator
.model clock_oscillator d_osc(cntl_array=[-1 1] freq_array=[{fref} {fref}] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)
Aclock_bar clock clock_bar clock_inverter
.model clock_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* cross-coupled NOR gates; the rise delay of each gate is the non-overlap
Anor1 [clock_bar phase2] phase1 clock_nor
Anor2 [clock phase1] phase2 clock_nor
.model clock_nor d_nor(rise_delay={tno} fall_delay=1e-12)

Aphases [phase1 phase2] [phi1 phi2] clock_dac
.model clock_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12)
