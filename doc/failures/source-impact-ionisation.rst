Source output resistance of 10 kOhm at ff_hot
=============================================

An early source used pfet_g5v0d10v5 at l = 2 for the output cascode. At ff_hot the
Y current rose from 727 uA at Y = 4.5 V to 1025 uA at Y = 0.5 V, an output
resistance near 10 kOhm. The extra current was body current from impact ionisation:
at VSD = 4 V and 70 C the pfet_g5v0d10v5 model gives 14 to 51% of the channel current
as body current for l between 1.5 and 2.5 um, against 0.03% at l = 1 and 0.08% at
l = 4.

The fix moves the output cascode (and its reference) to l = 1. The main mirror keeps
l = 2 because it never sees more than 0.5 V. The least output resistance over Y = 0.7
to 3.6 V at ff_hot is now 0.26 MOhm, limited by the l = 1 cascode at 4.4 V, and 3.5
MOhm at Y = 2.7 V. Seen in a DC sweep of Y with bias and dac in front, outside
signoff, and now in benches/source_out.sp (rout_c15_min_mohm).
