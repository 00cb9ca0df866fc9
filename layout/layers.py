"""GDS layers of sky130A that the layout scripts draw on (libs.tech/klayout/tech/sky130A.map)."""

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON, M1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
M2, VIA2, M3, VIA3, M4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC, RPM = (89, 44), (93, 44), (94, 20), (95, 20), (86, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# each cut joins the conductors below and above it; diffusion is left out, because a
# rectangle of it holds the sources and drains of several gates
CUTS = {LICON: (POLY, LI), MCON: (LI, M1), VIA1: (M1, M2), VIA2: (M2, M3), VIA3: (M3, M4)}
