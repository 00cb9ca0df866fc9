Memory drain regulated above 0.3 V
==================================

The first regulation amplifier held D at 0.32 V at tt, above the 0.3 V that leaves the
memory device and the cascode their headroom. Its 2 uA reference came from a single
3 um PMOS mirrored off a single 15 um diode, and the narrow device carried 29% more
current per width, so the reference resistor dropped 0.32 V instead of 0.25 V.

The fix builds every PMOS mirror from 3 um fingers of the same length as the diode
(the diode has five), and trims the reference resistor to 110 kOhm. D now sits at 0.22 V
at tt, 0.20 V at ss_cold and 0.23 V at ff_hot. The ratio of that resistor to the bias
cell's one sets the level, so it does not follow the res_high_po spread.

Seen in the first memory dev bench at tt.
