Trim midpoint most of a step off
================================

The trim's offset-binary midpoint (TRIM = 0) sank 0.45 to 0.86 of a step less than
nominal, and the step was I/413 at tt and I/420 at ss_cold, so the top of the trim
reached +3.48% instead of +3.75%. Three things added up. The NMOS steps ran at the
0.2 to 0.24 V of D while their reference diode sat at its own 0.6 V VGS, so
channel-length modulation made each step about 3% short. The PMOS pedestal, at 1.5 V
from source to drain, was about 1% long. And the two reference devices were single
wide instances (w=80 and w=100) while the steps and the pedestal fingers were 5 to 8 um
wide. The kit scales its corner shift of the threshold with width, so at ss and ff the
wide references moved by about 1 mV less than the units they set, which is 1.5% of
current at these densities.

Lengthening the NMOS devices from 2 um to 4 um only cut the offset from -0.87 to -0.62
of a step at tt. The trim now builds every reference from the same unit instances as
the steps (ten NMOS units, ten PMOS units). All PMOS units drain into cascodes of equal
density whose gates sit at ground, so each unit sees the same VSD, and the pedestal is
switched at its cascode gate. An OTA holds the NMOS reference drain, behind a copy of
the step switches, at the level of D. The midpoint is now within 0.014 step of zero and
the step is I/400.1 to I/400.3 at code 15 at every corner.

Seen in benches/trim.sp at every corner.
