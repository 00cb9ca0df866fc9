Comparator latch past the thin-oxide limit
==========================================

In the channel at ff_hot, where VDD is 1.98 V, the thin devices of the StrongARM and
SR latch saw up to 2.17 V. Every rising strobe turned the precharge devices off within
about 50 ps, and their channel charge and overlap capacitance lifted DP and DN to 2.17 V
and QN and QP to 2.08 V. The floating series nodes of the NOR latch (PQ, PB2) were kicked
to 2.16 V by the fast edges of SN and SP, and CM in the clock NAND fell to -0.16 V when
ON dropped. At tt the worst was 2.04 V. The block bench had never shown it because it
only checked the preamplifier outputs.

With VDD at 1.98 V a thin node may not leave the rails by any amount, so the clock gate,
the StrongARM latch, the SR latch and the output buffer were rebuilt with g5v0d10v5
devices on VDD. The latch inputs now sit in weak inversion at the 0.75 V common mode of
the preamplifier. OUT still drives the thin gates of the logic, and the overlap kick of
its last inverter (7 mV past the rail at ff) is filtered by two RC sections, which leave
about 10 uV and stretch the delay from 2 ns to 50 to 110 ns.

Seen in channel_750 at ff_hot and tt. benches/comparator_res.sp now loads OUT with a kit
buffer and 20 fF, steps X off VSTIM and 0 V on the falling strobe edge as the reset
switch does in the channel, and prints how far OUT leaves the rails.
