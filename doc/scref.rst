scref, the switched-capacitor current reference
===============================================

Of scref only the bandgap is built, drawn and signed off (``signoff/bandgap.toml``, see the
bandgap notes). The V-I converter, the SC resistors, their switch drivers, the filter, the output
mirror, the block's benches and its layout are not built yet. Its rows stand open in
``signoff/pending``, and ``signoff/scref.toml`` lists the block and its five benches with their
paths so that each row fails under its pending entry until it is built. The block follows A Low Voltage Switched-Capacitor Current Reference
Circuit (sections 2 and 4): a Banba bandgap gives Vbg = 0.6 V, an op-amp holds a hold node at
Vbg, two SC resistors of 1 pF switched at 10 MHz discharge it, and the PMOS that feeds the node
carries Iref = 2 Vbg Ca Fref (1 + e) = 12 uA. An RC filter and an output mirror follow.

The notes below are rules that the block and its benches must keep. They come from the design
review (cases R2-1 and R2-2 in the design review table) and bind the parts when they are built.

Mismatch budget at the slow, cold corner
----------------------------------------

The binding mismatch rows at ss_cold_fastpassives need Iref of at least 10.56 uA in each of 10
samples, and the corner table puts the mean there near 10.75 uA, so only 1.8% of room is left.
The mismatch budget is therefore made at that corner and not only at typical, before the
bandgap is laid out. The npn array (25:200, test cell npn_array_25x200, Q1 and Q2 of the
bandgap), A1's input pair and the mirrors are sized so that Iref's sigma at ss_cold_fastpassives
stays near 0.6%, even if that costs the area stretch row. The npn share alone is measured in the
study Mismatch of the bandgap npn pair, and the bandgap's whole budget at that corner in the study
Mismatch budget of the bandgap.

Start-up bench
--------------

The start-up bench ramps the supply from zero with every node discharged. It uses none of the
initial conditions of the other benches. The run must be long enough to show that the core has
settled: it fails unless the period-mean Iref moves by less than 0.05% over its last 10 us.
settle_us is then taken against that settled value, and iref_final_ua is the settled value.
A core that is still drifting at the end of the run is a failed run, not a pass.
