Regulation amplifier driven past the thin-oxide limit
====================================================

The first drain regulation amplifier of the memory cell put up to 2.80 V across its
thin devices in the channel bench at ff_hot (2.63 V at tt, 2.32 V at ss_cold). Its
output stage was a thin NMOS common-source device with a thin PMOS load driving the
cascode gate CG, and a 1 pF Miller capacitor tied CG to the first-stage output OUT1.
CG also sees X through the gate capacitance of the 250 um cascode, so X steps carry it
past both rails. When a calibration trial let X fall to 0.25 V, the amplifier railed
CG at VDD, and the reset of X to VRET then lifted it to 2.6 V. When ON fell at tick 49,
the pull-down dragged CG from VDD to ground and the Miller capacitor kicked OUT1 to
-0.82 V. When ON rose at calibration start, CG dipped to -0.47 V.

The amplifier is now a single stage. The common-gate input at D and its replica stay
thin, but the input device now works into a thick PMOS diode (PD), which is mirrored
1:2 onto CG against a thick NMOS sink, and a 1 pF MIM capacitor from CG to ground sets
the dominant pole. Only thick devices and that capacitor touch CG, and PD is a diode
that no step can push past the rails. The CG pull-down is a long thick device, so CG
falls over microseconds when ON drops and D is not pulled below ground. The DC loop
gain fell from 83 dB to 43 dB and the crossover rose from 6.6 to 10.9 MHz at 78
degrees (tt). The untrimmed error at 750 uA moved from 0.07% to 0.11% and sink_load
from +0.03% to -0.03%, both far inside their rows.

Seen in channel_750 at ff_hot, tt and ss_cold, and checked with the loops, memory and
outz benches at all three corners.
