Bias benches: default tolerance hides 0.1% and loses the electrode charge
=========================================================================

With ngspice's default relative tolerance the current in the 2.7 V return of
benches/source_on.sp carried a spurious 3 uA, decaying over 20 us, after the source
had switched from 668 uA to 45 uA. Every node of the source was steady to 1 uV and the
drain current of the output device was steady to 1 nA. The error made code 1 appear
not to settle to 0.1% within 20 us at ss_cold.

The benches that compare currents to 0.01% or 0.1% (startup, source_on and the
source half of outz) now set reltol = 1e-5. In the source half of the outz bench that tolerance made the
operating point fail at tt with VSTIM 4.5 V. ngspice then fell back to a transient
start, which drops the .ic on the electrode capacitor. The capacitor started near 0 V
instead of -0.75 V and the bench read -0.22% instead of -0.03%. The deck now raises
itl1 to 500 and prints cap_start_v, so that a lost initial condition shows in the
results.

When the source and sink halves were merged into one outz deck, reltol = 1e-5 lost the
operating point again, and with it the .ic. The merged deck runs at reltol = 1e-4 with
itl1 = 500. There the source half read -0.0259% at tt, against -0.026% from the source
half alone at 1e-5, and the sink half keeps the tolerance it needs. The merged deck
prints cap_start_v and leaves out source_load_pct when the .ic was lost, so the row
fails instead of reading a wrong figure.
