Test errors of the sink on a rounding boundary
==============================================

The channel runs with a test error of the sink first drew 5.3 and -9.7 steps of
750 uA / 400 from the memory drain. With the untrimmed error of about +0.24 step at tt,
the sink was then 5.54 and -9.46 steps off, within 0.05 step of the boundaries at which
the rounding search changes its answer. The transistors and the model rounded to
different codes at tt (TRIM -6 against -5, and +9 against +10), and the agreement rows
read 0.232 and 0.229 percentage points against a limit of 0.1, while ss_cold and ff_hot
agreed within 0.015 (offset_plus and offset_minus in CI, extracted memory core, model).
Near a boundary a difference of a few hundredths of a step decides the code, and the
figure then jumps by a whole step, 0.25%.

The test errors are now 4.0 and -8.25 steps. With the corners' own currents (668 to
855 uA) and untrimmed errors, the sink is 3.75 to 4.81 and -7.0 to -8.95 steps off,
at least a quarter step from every boundary at every corner, so the two rows compare
the search replay and the trim transfer rather than a coin toss. The planted swap of
two trim bits is still caught: for any sink error between 1.5 and 9.5 steps the swapped
search ends on TRIM -9, four steps or more from the right answer.
