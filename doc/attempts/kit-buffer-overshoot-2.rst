Kit buffer overshoot, attempt 2: the smaller buffer
===================================================

Rows thin_stress_750, thin_stress_100 and lshift_thin_stress.

Change
  sky130_fd_sc_hd__buf_1 in place of sky130_fd_sc_hd__buf_2 on every input of the logic,
  so that the output stage is smaller and its edges slower.

Run
  channel_750 at ff_hot (VDD 1.98 V), memory core extracted.

Figure
  2.069 V across a thin device, now from gate to source of a TRIM input buffer.

Why it fell short
  The buffer's own kick reaches its input pin through the bench's 1 kOhm source, so the
  overshoot moved from the output stage to the input of the same kit cell and stayed
  above 1.98 V.
