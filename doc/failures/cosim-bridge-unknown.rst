Channel view: a clock sample between the bridge thresholds counted as two edges
===============================================================================

The channel's view hands CLK, RST_N, EN, CODE, the comparator and vstim_ok to the
sequencer in Icarus through an adc_bridge, each behind its kit buffer. The bridge had
two thresholds, 0.45 and 0.55 VDD, and gave the logic an unknown for any time point
between them. Verilog takes 0 to x and x to 1 as two rising edges, so a time point that
fell inside that band on the buffered clock's edge stepped the sequencer's tick counter
twice on one clock edge. The silicon has no such band, so only the view was wrong, but
every channel figure comes from the view.

Whether a time point lands in the band depends on the time steps around each edge. The
kit buffer's output swings in under 100 ps, and the channel benches had never put a
sample there. The kit-drive case (channel_100_kit_drive: supplies ramping together through
their source resistance, every logic input from a kit buffer with 1 ns edges, no largest
time step, code 2) did at ss_cold. A sample at 0.524 VDD on the clock's rise at 67.5 us,
one tick into calibration, reached the logic as x, every strobe came a tick early
(92.55 us instead of 97.55 us) and the bench stopped on its strobe check. At tt and
ff_hot the same case put no sample in the band and gave -0.05657% and -0.07709%
(memory core extracted).

The case was first reported at ff_hot, with four strobes, CAL_DONE 116.25 us after the
reset release and SK high for 80 us. That run reproduced here only with the deck run
without the kit's ngspice settings (ngbehavior=hsa, which the bench's .spiceinit and
signoff's own runs set). Clock samples then fell in the band at 137.5 and 157.5 us and
the search ran four strobes. With the kit's settings, fifteen runs at ff_hot put no clock
sample in the band. They were the case itself and fourteen readings of what it leaves
open: the clock's high time, EN and CODE rising with 1 ns edges at the start or tied to
the rails, a driver supply that ramps or one for each buffer, the output loads on either
supply, other stop times, d_cosim's default delay, four threads and model checks on.

The 50 ns output delay of d_cosim, set after an earlier skipped tick (failure note
"Channel bench: a tighter tolerance made the sequencer count extra ticks"), moves the
switching away from the clock edge but leaves the band in place. It did not prevent the
failure at ss_cold.

The bridge now has one threshold, in_low = in_high = 0.5 VDD, so every sample reaches
the logic as a one or a zero. The adc_bridge tests "at or below in_low" first, so a
sample exactly at the threshold is a zero. The bridge test in tests/ ramps the bridge
input across half VDD with a sample every nanosecond. With the old thresholds it reads
0, unknown, 1, unknown, 0, and with the new one 0 at the start, 1 at 0.501 us and 0 at
2.501 us. On the mended view the kit-drive case at ss_cold gives five strobes, CAL_DONE
121.25 us after the release and -0.01333%, and the deck without the kit's settings at
ff_hot gives five strobes and -0.06724%.

In the release run of the channel on the mended view every row held where it held
before, and mismatch_100_kit_drive read -0.05657% at tt, -0.01333% at ss_cold and
-0.07709% at ff_hot. The mismatch figures of the datasheet's table moved by 0.0003
percentage points at most, and the anodic current at code 15 by 0.04 uA.
