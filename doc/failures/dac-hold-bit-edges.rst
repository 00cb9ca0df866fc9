DAC hold and bit edges
======================

With its leg cascode gates held on 0.2 pF beside the cascodes' own gates, the DAC read a
full scale 5% low in the DAC bench (lsb 47.46 uA against 49.98 uA, tt) and its INL rose
from 0.007 to 0.24 LSB. The bench turns ON on once and then counts the code up every
4 us. Each bit that turns on moves its legs' cascode drains from the dump level near
1.2 V down to the output node near 0.7 V, and the cascodes' drain overlap carried that
step onto the floating cascode gate line: IBH fell 43 mV by code 15, which pulled the
element drains toward triode. The sequencer changes the code only while ON is low, so
the channel never did this, but the DAC bench and the trim bench do.

The cascode gate line now has 2 pF of MIM capacitance, and the reference runs at 20 uA
instead of 5 uA so that it still charges the line, and the leg gates, within the hold
delay. The DAC bench now reads lsb 49.33 uA at tt with INL 0.04 LSB and DNL at most
0.12 LSB (ss_cold), and every row of the trim bench stays met at the three corners.
