Trim midpoint most of a step off
================================

The trim's offset-binary midpoint (TRIM = 0) sank 0.6 to 0.9 of a step less than
nominal. The NMOS steps run at the 0.2 to 0.24 V of D while their reference diode sits at its
own 0.6 V VGS, so channel-length modulation makes each step 5% short, and the PMOS
pedestal, at 1.5 V from source to drain, is about 1% long.

Lengthening the NMOS steps and their diode from 2 um to 4 um, and widening them to
8 um so that they stay saturated with D at 0.2 V, cut the offset from -0.87 to -0.62
of a step at tt (-0.85 at ss_cold, -0.44 at ff_hot). With the step also 3.6% short of
I_prog/400 at tt, the trim reaches -4.0% to +3.5% of the programmed current instead of
-4% to +3.75%.

The step itself is still monotonic with a DNL under 0.004 of a step, because every
NMOS step is the same device at the same drain voltage. A cascoded reference diode
would remove the offset and is left for a later revision.

Seen in benches/trim.sp at every corner.
