Mirror gate contacts too close to the p+ diffusion
==================================================

The first layout placed every gate contact 0.19 um beyond the diffusion edge, the
spacing that Magic's nfet_01v8 generator uses. For the PMOS mirror Magic reported 14
contacts against licon.9 with psdm.5a. A poly contact keeps 0.11 um from the p+ implant,
and the implant overlaps the diffusion by 0.125 um, so the contact must be 0.235 um from
p+ diffusion.

The fix moves the gate contact of every row to 0.25 um (GATE_CUT in layout/memcell.py),
the NMOS rows included, so all rows keep one shape.

Seen in the first `signoff run signoff/memcell.toml --only drc,lvs`.
