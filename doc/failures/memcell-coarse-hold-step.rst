Coarse hold step that a dummy alone could not take back
=======================================================

When COARSE fell at tick 3 the stored gate GC stepped by -0.29 mV at tt, -0.17 mV at
ss_cold and -0.55 mV at ff_hot (memory bench, extracted core), which is -0.45% of the
held current at tt. The fine loop then had to cancel it, and its OTA input ended 205,
115 and 371 mV away from balance at the fine hold.

We first tried a half-size dummy on GC alone (1 um, source and drain on GC), with its
gate driven from a PWL complement of COARSE in a copy of the memory deck. It left
-0.005, -0.051 and -0.221 mV at ss_cold, tt and ff_hot. A 1.2 um dummy gave +0.031,
0.000 and -0.152 mV, so no single size fits every corner. The share of the charge of
XMS3 that lands on GC grew from about half at ss_cold to 84% at ff_hot.

The cause is the outer switch. XMS2 (24 um) and XMS3 opened on the same edge, and the
charge of XMS2 pulled MC down by 57 mV at tt and 76 mV at ff_hot while XMS3 still
conducted, so part of it went through XMS3 onto GC. With the gate of XMS2 falling 8.5 ns
after COARSE (again a PWL source in the copy), the ff_hot step went from -0.55 to -0.34
mV, and with the 1 um dummy added to -0.004 mV. The dummy then also gave -0.004 mV at tt
and -0.006 mV at ss_cold.

The fix in memcell_coarse makes XMS2 a g5v0d10v5 device on COARSEI, so that it opens
with the isolation device, a level shifter's delay after XMS3, and adds the 1 um dummy
XMD, driven through an inverter from a copy of COARSE slowed by 0.2 MOhm and 1 pF, so
that XMD turns on after XMS3 has opened. A first version kept XMS2 thin behind that RC
and drove XMD from a thin inverter, and both gates were kicked past the rail by the
switches themselves (see the note on the coarse dummy drive). With the isolated p-well
of the note "Dummy junctions on the coarse gate" as well, the step at code 15 is between
-0.005 and +0.010 mV at the three corners, and the fine OTA input ends within 10.3 mV of
balance (memory bench, extracted core).
