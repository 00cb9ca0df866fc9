Trim decoder kicked past the rails by its input edges
=====================================================

The trim decoder (the NAND gates and inverters that enable the pedestal, the half step
and the five NMOS bits) was built from thin devices sized 1 um or less. The kit buffers
that drive TRIM_ON, HALF and T0 to T4 have sub-nanosecond edges, and each edge coupled
through the gate-drain capacitance onto the lightly loaded decoder outputs before they
switched. ENBH went 0.16 V above VDD at tt, so XMH3 saw 1.963 V from drain to source,
and at ff_hot the decoder devices saw 2.03 to 2.09 V.

The decoder is now built from thick devices (1.62 V still leaves the thick PMOS 0.5 V
of overdrive at ss). The NMOS steps keep their gates on NREF and are switched at their
drains by thick NMOS switches sized to their step count (10 mV across each at 890 uA),
and the pedestal and half step keep gate switching through thick pass and pull-up
devices. No logic node now touches a thin device. The final inverters that drive the
step switches are long (4 um), so a switch that opens while D sits at ground (the end
of the anodic phase) does not pull D below ground. The trim transfer is unchanged: DNL
0.004 step, offset -0.63 step at tt.

Seen in channel_750 at tt and ff_hot, and checked with the trim bench at all three
corners.
