Thin devices past 1.98 V at ff_hot
==================================

At ff_hot (VDD 1.98 V) the channel benches found up to 2.089 V across a thin device,
against the project's rule of 1.98 V. Two causes were found.

The first was ours. When ON falls at tick 49, the memory's bias lines turn off and the
gate charge of each leakage buffer's long tail device lands on its tail node, which then
floats. The PMOS tail rose 0.18 V above VDD and put 2.089 V across the input device of
the fine buffer (xsink.xbuf2.xm6, drain to source), with the extracted memory core. Small
switches on ON and ONB now hold both tails at their rails while the buffer is off, and
that device no longer appears (channel_750, ff_hot).

The second is the kit's buffer sky130_fd_sc_hd__buf_2. Its output overshoots the rail on
every edge, for well under a nanosecond, by 5 mV with 50 fF of load (lshift_timing) and
by up to 75 mV where it drives the logic's input bridge (channel, input buffer of CLK:
2.055 V from output to internal node across the output NMOS). Attempts so far:

1. The memory buffer fix above, which removed the larger figure but left the kit
   buffer's 2.055 V.
2. An estimated wire and pin load of 20 fF on every net from an input buffer to the
   logic. The overshoot stayed (2.081 V, now at the TRIM0 buffer), and the co-simulated
   sequencer stopped strobing, so the change was taken back.

The kit cell cannot be changed, and the kit buffers are where the logic meets the analog
core by design, so this part of the row stays open in signoff/pending with its figure.
