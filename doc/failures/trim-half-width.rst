Half step 15% large from a narrow unit
======================================

The half step is one PMOS device of half a unit's width under its own cascode. At
w = 5 um against the 10 um unit it sourced 0.56 to 0.58 of a step, because the
narrow-width effect in the kit gives a narrow device more current per micrometre. Two
full units in series came to 0.50 at code 15 but 0.55 to 0.58 at codes 1 and 2, so the
series pair does not halve the current at low density either. A single device of
4.2 um now gives 0.50 to 0.54 of a step at every corner and code.

Seen in benches/trim.sp (trim_half_c1_step and the others) at every corner.
