Level shifter stuck at VDD 1.62 V and VSTIM 5.5 V
=================================================

Doubling the pull-up on the A side (two 1 um by 1 um pfet_g5v0d10v5 in parallel) to
bias the power-up state left the footed pull-down unable to win the fight at ss with
VDD at 1.62 V and VHI at 5.5 V, at 0 C and 70 C. OUT never rose.

The fix makes both cross-coupled pull-ups single 1 um by 1.5 um devices and leaves the
power-up bias to the keepers and the capacitor. The shifter now switches down to VDD
1.3 V at ss, 70 C, VHI 5.5 V. Seen in a delay sweep of the shifter alone over process,
temperature, VDD and VHI, outside signoff.
