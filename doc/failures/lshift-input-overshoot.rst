Level shifter input inverter past the thin-oxide limit
======================================================

The thin input inverter of the level shifter was pushed 16 mV above VDD and 14 mV below
VSS by the fast edges of the kit buffer driving IN, through its own gate-drain overlap.
At ff_hot, with VDD at 1.98 V, that put 1.996 V across its devices in
benches/lshift_timing.sp and 1.992 V in channel_750.

The inverter is now built from g5v0d10v5 devices (pfet 4 um, nfet 1 um, both 0.5 um
long), so the shifter holds no thin device at all. The shifter delays grew by 0.1 to
0.3 ns and the phase-width difference in benches/outsw_timing.sp stayed within 0.8 ns
at every corner. What the bench still reports at ff_hot, 1.985 V, is the overshoot of
the kit buffer's own output with 50 fF of wire.
