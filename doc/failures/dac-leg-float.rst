DAC legs above VDD when ON rises
================================

While ON is low, every leg of the DAC whose bit is low sits on its thin dump switch, a
thin threshold below VDD (1.70 V at ff_hot), and a leg whose bit is high floats between
its output switch and its cascode, because CM sits as high. When ON rises, the cascode
gate IB climbs 0.86 V in about 100 ns while the mirror gate Q, which charges 2.2 pF from
the same 5 uA, is still below threshold. The cascodes' gate-drain overlap lifts the
floating legs with it: 36 mV above VDD at 1.98 V in benches/logic_edges.sp at ff_hot and
2.007 V in channel_750 at ff_hot once the bit complements had a delayed edge. The output
switches of those legs are thin, so that is the voltage from their source to the bulk.

We first put a 100 kOhm res_high_po in front of each complement inverter, which slowed
its input edge. The complement then lagged the code bit by a few ns, so a bit that went
low left its leg floating with the current still flowing. The leg fell by about a volt
and pulled IB 20 mV below ground through the cascode overlap (logic_edges, ff_hot). The
same resistor in front of the output switches as well moved the problem to the slowed
gate node, which the large bit-3 switch lifted to 2.016 V (channel_750 at ss, 0 C, VDD
1.98 V, VSTIM 5.5 V).

The dump switches are now nfet_g5v0d10v5 (w=1, l=0.5 per element), with thick
complement inverters sized to the bit and no resistor. A parked leg now sits a thick
threshold below VDD instead of a thin one, and the kick from IB no longer reaches the
rail.
The legs no longer appear among the thin devices past 1.98 V in channel_750 at ff_hot or
at the ss crossing, and CB0 to CB3, which still ring on the kit buffers' edges, touch
thick devices only.
