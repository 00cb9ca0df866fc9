Bias loop gain read high with voltage injection alone
=====================================================

The first bias loop bench injected a voltage between the reference resistor node and
the OTA input gate and took the loop gain as the ratio of the two node voltages. The
gate of the input pair (about 45 fF) is not a high impedance against the 100 kOhm
resistor node above a few MHz, so the ratio settled at the capacitive divider of the
two nodes. The bench read +0.5 to +1 dB from 300 MHz up, with a phase near -340
degrees, which says nothing true about the loop.

The bench now combines the voltage run with a current-injection run at the same point
(Middlebrook), which is exact for any pair of impedances. The corrected gain falls
smoothly through the crossover and keeps falling to -48 dB at 1 GHz. Seen in
the bias loop bench at tt and ff_hot, now part of benches/loops.sp.
