Coarse dummy drive past the rail
================================

The first fix of the coarse hold step delayed the outer switch XMS2 through 0.2 MOhm and
1 pF on its gate (node CD) and drove the dummy XMD from a thin inverter on CD (node CB).
With VDD at 1.98 V, a copy of the memory bench at ff_hot (extracted core) with CD and CB
saved had CD 0.31 mV above VDD when LEAD fell and CB 0.45 mV above VDD when COARSE rose,
and CB 0.39 mV below ground. Neither came from the kit buffer's edges, which that RC
kept under 0.01 mV. They came from the switches themselves: MC rings by tens of
millivolts when LEAD and COARSE switch, and reaches CD through the gate of XMS2, while
GC and MC reach CB through the gate of XMD. A 1 pF capacitor on CB still left 0.29 mV
above VDD at tt, in a run with finer time steps.

XMS2 is now a g5v0d10v5 device on COARSEI, like the isolation device. It opens with
XMS1, the level shifter's delay after XMS3, which keeps the order the hold needs without
a node of our own. The dummy's inverter is built from g5v0d10v5 devices on the slow copy
CD, so CB reaches thin oxide only at the gate of XMD, across to GC and MC. GC and MC
still kick CB up to 2.8 mV past VDD as sampling starts, but only while they sit high. In
channel_750 at ff_hot (extracted core) the largest voltage across the gate of XMD was
1.960 V, from CB to GC, exactly that from VDD to GC across the leakage buffer's input
device. GC sets it while it sits near ground after power-up.
