Memory core MIM plates too close to vias and other metal 3
==========================================================

The first layout of the memory core failed DRC around the capacitors. Under C_c the
VSS bus of the lowest channel was tied to the bottom plate by via2 cuts that sat under
capm, which capm.8 forbids (51 and 33 markers in Magic). The metal 3 landing that takes
the C_c top plate down to the GC bus was 0.55 um from the bottom plate, where capm.11
asks for 1.34 um between capm and unrelated metal 3 and the KLayout deck asks for 1.2 um
between a bottom plate and other metal 3 (capm.2b_a).

The fix starts C_c 0.6 um above the VSS bus, so the via2 cuts lie outside capm under a
bottom plate that is drawn down over the bus, and moves the GC landing 1.8 um left of
capm. The fine array was set 3 um from the metal 3 trunks at the same time, more than
both rules ask.

Seen in the first `signoff run signoff/memcell.toml --only drc,lvs`.
