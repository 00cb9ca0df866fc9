Level shifter powered up on at 70 C
===================================

With VSTIM ramped over 1 ms while VDD stayed at 0 V, the first level shifter came up
with OUT high at ss and sf, 70 C. Two things let it flip. The low side of the latch
had no pull-down at all while the input pull-downs were off, so leakage alone set it.
The logic output that drives IN, unpowered, was also lifted a few hundred millivolts by
capacitive coupling, and at 70 C that was enough for the 4 um pull-down to drain A.

The fix adds two NMOS keepers to the latch and puts a foot transistor, gated by VDD
itself, under each input pull-down. A dead core now cuts both pull-downs whatever the
input does, and the keepers, the pull-up skew and a 32 fF capacitor from A to VHI set
the state. A first attempt that skewed the pull-ups with a 0.5 um PMOS made things
worse, because the narrow pfet_g5v0d10v5 leaks more than the 1 um one near threshold.

Seen in a power-up run (VSTIM ramps of 1 us, 100 us and 1 ms, then VDD) at ss, sf and
tt, 70 C. The ramps are now part of the power-up check in benches/lshift_timing.sp.
