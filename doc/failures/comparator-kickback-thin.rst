Preamplifier outputs above the thin-oxide limit
===============================================

When X jumped from VRET to 0 V in the overdrive trial, the TAIL node of the thick
preamplifier fell by about 2.7 V and its well and gate charge flowed through the input
transistor into one 150 kOhm load. The preamplifier output, which is the gate of a thin
StrongARM input, reached 2.43 V at ss_cold and 2.87 V at ff_hot for a few nanoseconds.

The fix clamps both preamplifier outputs with a diode-connected nfet_g5v0d10v5
(w = 4, l = 1). It carries about 0.3 uA at the 0.75 V common mode and 0.1 mA at 1.5 V.
The highest output is now 1.18 to 1.28 V over the corners. Seen in
benches/comparator_res.sp (thin_in_max_v) at ss_cold and ff_hot.
