Comparator hysteresis from the SR latch
=======================================

A slow ramp of X through VRET set OUT at +0.45 mV and cleared it at -0.51 mV, so the
comparator remembered its last decision by about half a millivolt. The NAND SR latch
loaded the two StrongARM outputs with gate capacitances that depend on its own state,
so the regeneration started unbalanced in the direction of the previous result.

The fix puts an inverter on each StrongARM output and builds the SR latch from NOR
gates behind them. Both inverters start every decision from the same state, and the
ramp now reads -0.04 mV rising and -0.12 mV falling. Seen in benches/comparator_res.sp
at tt, with the ramp run both ways.
