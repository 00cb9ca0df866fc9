Trim end points off at codes 1 and 2 from the source ratio
==========================================================

The trim is a ratio of ITREF, which the DAC makes a quarter of IDAC, and the source
makes ten times IDAC. At codes 1 and 2 the source gives more than that: 1.9% at code 1
at tt, 2.5% at ff_hot, 1.1% at ss_cold, and 0.6 to 1.6% at code 2. Its XRS drop is
27 mV at code 1, so XM1 and XM3 run deep in triode, and XM4 (drain at Y = 2.7 V) needs
about 4 mV less VSG than XM2 (drain at VG, 1.27 V higher), which leaves XM3 4 mV more
drain voltage than XM1. With Y held at the level of VG the ratio is exact, so this is
the source's output resistance at code 1, about 1.3 MOhm. At ff_hot the DAC also loses
0.5% of ITREF at codes 1 and 2 against IDAC.

In steps of the programmed current the trim is then short by the same fraction. The
bottom end point reads up to +0.40 step and the top end point -0.36 step (code 1,
ff_hot). Both miss the quarter-step limit at code 1 at tt and ff_hot, and the bottom
also at code 2 at ff_hot. The zero is unaffected (within 0.014 step). From the measured
ratios, trim units 1.5% larger than a tenth of ITREF would centre the end points at
about 0.24 step, but that would be wrong once the source is fixed, so it was not done.
The fix belongs in the source (a cascode bias that keeps XM1 and XM3 out of deep
triode at code 1).

Seen in benches/trim.sp (trim_top and trim_bottom at codes 1 and 2) at tt and ff_hot,
and in a DC deck that reads ITREF, IDAC and the source output at codes 15, 2 and 1.

The source has since been fixed (its own note, on the ratio at low codes): it now gives
ten times IDAC within 0.19% at codes 1, 2 and 15, and the trim's end points at codes 1
and 2 are within 0.025 step at every corner (trim bench).
