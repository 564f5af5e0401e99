* The pair test cells behind an ideal source in series with each gate, to plant a known input offset
.subckt pair_cc_n4_shifted GA GB DA DB S VSS shift_a=0 shift_b=0
Vshift_a GA GA_inner {shift_a}
Vshift_b GB GB_inner {shift_b}
Xpair GA_inner GB_inner DA DB S VSS pair_cc_n4
.ends

.subckt pair_cc_p8_shifted GA GB DA DB S VDD shift_a=0 shift_b=0
Vshift_a GA GA_inner {shift_a}
Vshift_b GB GB_inner {shift_b}
Xpair GA_inner GB_inner DA DB S VDD pair_cc_p8
.ends

.subckt pair_cc_n2x60_shifted GA GB DA DB S VSS shift_a=0 shift_b=0
Vshift_a GA GA_inner {shift_a}
Vshift_b GB GB_inner {shift_b}
Xpair GA_inner GB_inner DA DB S VSS pair_cc_n2x60
.ends
