Fine storage switches that could not pass the OTA outputs
=========================================================

In the first memory cell the fine storage switches were two nfet_01v8 gated by FINE,
like the coarse switch. The fine OTA outputs sit at 0.9 to 1.3 V, so a thin switch
with its gate at VDD had only about 0.1 V of overdrive after body effect. At tt the
fine capacitors still lagged the OTA outputs by 40 mV at tick 3 and were creeping
up, and a device check at ss, 0 C and VDD 1.62 V gave 70 MOhm for a 1 um switch at
1.0 V, so the fine loop would not have closed at ss_cold at all.

The fine outputs cannot be moved lower, because the fine pair below them needs its
gates 0.15 V above its own VGS. The fix builds the two fine storage switches from
nfet_g5v0d10v5 and drives them from FINEI (0 to 2.5 V), which gives 5 to 10 kOhm for
a 1 um switch at 0.75 to 1.0 V at every corner. The leakage buffers still hold each middle node. The coarse switch
stays thin, since the gate of the memory device never rises above 0.75 V.

Seen in the first memory dev bench at tt, and in a switch resistance check at ss_cold
and ff_hot.
