Source ratio 2% high at code 1
==============================

The source's reference set both mirror devices at the XRS drop, which is only 27 mV at
code 1. XM1 and XM3 then ran deep in triode, and the 4 mV by which XM4 needs less VSG
than XM2 (its drain at Y, XM2's at VG) gave XM3 more drain voltage than XM1. The
output was 1.9% (tt), 2.5% (ff_hot) and 1.1% (ss_cold) above ten times IDAC at code 1
with Y at 2.7 V, up to 4.4% with Y at 0.9 V, and 0.6 to 1.7% at code 2. The trim is an
exact ratio of ITREF, so its end points at codes 1 and 2 missed their quarter step (see
trim-source-ratio.rst).

The fix gives the cascodes a tenth of the mirror's current density, so the VSG
difference keeps XM1 and XM3 saturated at every code. The mirror devices are now
w = 75, l = 6 for a higher Early voltage, the cascodes twice as wide as before, XRS
shorter (2 kOhm), and the cascode bodies tied to their sources. Without the body tie
the cascode VSG rose with the body effect and ate the margin, and at ff_hot the
impact-ionisation current of XM4 came from VSTIM and added 0.2% at Y = 0.9 V. The
isolated XM4 well was kicked 0.5 V above VSTIM by the gate edges at turn-off, so XPN
now holds it at VSTIM while the source is off.

The ratio error is now within 0.19% at codes 1, 2 and 15 over Y = 0.9 to 3.6 V at every
corner. The larger gate area costs settling time: settle_c1 went from 2.7 us to 4.6 us
at ss_cold. A 1 pF kick capacitor from ONHB to VG cut it, but left the Y current
ringing step by step in the trapezoidal integration of benches/source_on.sp, so it was
dropped.

Seen in benches/source_out.sp (src_ratio_c1_pct, src_ratio_c2_pct, src_ratio_c15_pct)
and benches/trim.sp at every corner.
