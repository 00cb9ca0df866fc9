Thin devices past 1.98 V at ff_hot
==================================

At ff_hot (VDD 1.98 V) the channel benches found up to 2.089 V across a thin device,
against the project's rule of 1.98 V. Two causes were found.

The first was ours. When ON falls at tick 49, the memory's bias lines turn off and the
gate charge of each leakage buffer's long tail device lands on its tail node, which then
floats. The PMOS tail, with about 30 fF on it, rose 0.18 V above VDD and put 2.089 V
across the input device of the fine buffer (xsink.xbuf2.xm6, drain to source), with the
extracted memory core. Small switches that tied the tails to the rails while ON was low
removed the overshoot but turned the input pairs fully on against their loads, and
standby power rose from 29 uW to 313 uW (channel_750, tt, CI), so they were taken out.
A 0.2 pF MIM capacitor on each tail now keeps the kick under 25 mV. That device no
longer appears, standby is 29 uW again, and the fine loop settles in 3.4 to 3.8 us
instead of 1.8 us, of the 7.5 us that it has (memory bench, tt, ten samples).

The second is the kit's buffer sky130_fd_sc_hd__buf_2. Its output overshoots the rail on
every edge, for well under a nanosecond, by 5 mV with 50 fF of load (lshift_timing) and
by up to 90 mV where it drives the logic's input bridge (channel, input buffers of the
TRIM pins and of CLK: 2.069 V and 2.055 V from output to internal node across the output
NMOS). Three attempts were made on it, each in channel_750 at ff_hot:

1. An estimated wire and pin load of 20 fF on every net from an input buffer to the
   logic. The overshoot stayed (2.081 V, now at the TRIM0 buffer), and the co-simulated
   sequencer stopped strobing, so the change was taken back.
2. The smaller sky130_fd_sc_hd__buf_1 on every input. The figure stayed at 2.069 V, now
   from gate to source of a TRIM input buffer: the buffer's own kick reaches its input
   pin through the bench's 1 kOhm source.
3. A res_high_po of 2 kOhm and a 0.2 pF MIM capacitor in front of every input buffer
   except the comparator's and vstim_ok's. The pins no longer show the kick, but the CLK
   buffer's output stage still reaches 2.052 V from output to internal node.

The kit cell cannot be changed, and the kit buffers are where the logic meets the analog
core by design, so this part of the row stays open in signoff/pending with its figure.

Since the TRIM pins went with the on-chip search, the worst kit figure is the CLK input
buffer at 2.055 V (channel_750, ff_hot, extracted memory core). The channel bench now
also prints the worst voltage over our own devices on nets that no kit buffer drives
(thin_own_max_v): 2.020 V at ff_hot, on the bit complements of the DAC and other
inverters fed from kit-buffered logic nets, whose outputs ring 20 to 40 mV above a
1.98 V VDD on the buffers' fast edges (2.0198 V in channel_750 and in the loss run at
ff_hot). No attempt has been made on that part yet. tt and ss_cold stay at 1.86 V and
below.
