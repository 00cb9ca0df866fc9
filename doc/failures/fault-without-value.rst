Planted fault that left its row without a value
===============================================

The planted regulation amplifier fault (its sink drawn at 0.5 um instead of 8 um) was
aimed at model_750 on the model_noise bench. Before the noise repair it made the sink
sag and moved the model's figure by -1.35% to +1.43%. After the repair resized XM5 and
XM6, the same slip makes XM6 pull many times XM5's current, the cascode gate sits near
ground and the sink carries almost nothing. The model then stops with "X sampled at
4.025 V, outside the sink staircase", so model_750 had no value at any corner, and
signoff does not count a row without a value as caught. The release run of CI failed
on that fault alone.

The fault now aims at trim_range, whose memory bench prints its figures whatever the
sink does: -99.9996% at tt with the slip, against the -3.75% to 4% of the row.
