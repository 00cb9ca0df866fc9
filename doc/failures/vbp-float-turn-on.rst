Memory bias line VBP above VDD when ON rises
============================================

VBP, the PMOS bias line of the memory's buffers, OTA reference and regulation amplifier,
is held at VDD by XMB5 while ON is low. When ON rises, XMB5 lets go at once, but XMB3
only conducts once IB has climbed past its threshold, 20 ns later. In between nothing
holds VBP, and IB rising lifts it through XMB3's gate-drain overlap: 22 mV above VDD at
1.98 V in channel_750 at ss, 0 C, VDD 1.98 V and VSTIM 5.5 V, and 29 mV at ff_hot, on
the thin NMOS XMB3 from drain to source. It is not the edge of an inverter, so slowing
the logic did not help.

A 0.5 pF MIM capacitor from VBP to VDD (XCB) now takes the kick. VBP still rises 5 to
7 mV above VDD (channel_750, same runs, memory core extracted), and it falls to its
working level in about 40 ns instead of a few ns, well inside the three ticks of coarse
sampling that follow. Holding VBP through the whole gap would need XMB5 to release after
IB is up, for example from a delayed copy of ON.
