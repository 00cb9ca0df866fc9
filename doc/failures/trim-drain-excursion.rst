Trim reference pulled along when D falls to ground
==================================================

The first fix of the trim offset let its OTA follow D at all times, to hold the NMOS
reference drain at the level of the step drains. D falls to ground whenever X does: in
a search trial that slams X and in the second half of every interval, with the trim on.
The OTA then pulled the reference drain to ground, the reference could no longer carry
its current and NREF rose, to 0.83 V at code 1 after a 4 us dip and to 1.78 V at code
15. When D came back the steps sank hundreds of microamperes for a few hundred
nanoseconds and took 2 us at code 1 to settle within 0.01 step, which is most of the
half tick that resets X between trials.

D now reaches the OTA through a thick sampling switch onto 1 pF. The switch is closed
while the trim is off, when D is regulated (the memory samples then), and open while it
is on. A 4 us dip of D to ground now leaves NREF where it was, and the steps recover as
fast as in the old trim (0.006 step 1.5 us after D returns at code 1).

Seen in a stand-alone trim deck with D pulled to ground for 4 us at codes 1 and 15, at
tt; the fix was checked the same way at every corner.
