Switched trim cascodes at the gate-to-well limit
================================================

The pedestal and half-step cascodes were first thin PMOS devices, switched by taking
their gates from ground (on) to VDD (off). With the gate at ground their n-well sits at
VDD, which at ff_hot is exactly the 1.98 V limit, so any kick of the decoder output
below ground on a switching edge would exceed it. The OTA input that follows D had the
same problem: D and the sampled copy of it fall to ground with the well at VDD.

All four PMOS cascodes (reference, NMOS feed, pedestal, half step) and the OTA input
pair are now pfet_g5v0d10v5, so D and its sampled copy touch only thick devices and the
MIM capacitor. In channel_750 at ff_hot the largest voltage across a thin trim device
is now 1.70 V (XMQ0, source to drain).

Found in review of the trim cell, before the channel run that confirmed it.
