Comparator bench fed by a fixed 5 uA
====================================

At the crossing of slow devices with low resistors and capacitors (ss, 0 C, 1.62 V),
comparator_res printed no figure: its latch never resolved. The bench fed the comparator
a fixed 5 uA, and with low-corner load resistors the preamplifier's outputs, which are
the latch inputs, sat at 0.62 V, too low for the StrongARM input pair at ss and 0 C. In
the channel the bias cell tracks the resistor corner and gives 6.03 uA there, and the
channel_750 run at that crossing calibrated normally.

The bench now takes its bias from the bias cell, as the channel does, with diode loads
on the other bias outputs. The comparator then decides every trial at tt and at that
crossing. The comparator itself has little margin below 5 uA at ss with low resistors,
which matters only if the bias cell is changed.

Seen in comparator_res at the crossing ss_cold_rc_low (make crossings).
