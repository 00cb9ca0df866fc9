Kit buffer overshoot, attempt 1: wire load on the input buffers
===============================================================

Rows thin_stress_750, thin_stress_100 and lshift_thin_stress.

Change
  An estimated wire and pin load of 20 fF on every net from an input buffer
  (sky130_fd_sc_hd__buf_2 in cells/channel.sp) to the logic's input bridge, so that the
  buffer's output edge is slower and overshoots less.

Run
  channel_750 at ff_hot (VDD 1.98 V), memory core extracted.

Figure
  2.081 V across a thin device, now at the input buffer of TRIM0, from output to the
  buffer's internal node (2.069 V before).

Why it fell short
  The overshoot stayed, so a load on the output does not remove it, and the co-simulated
  sequencer stopped strobing with the extra load. The change was taken back.
