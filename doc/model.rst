Channel model
=============

The model predicts the charge mismatch of the channel after calibration,
(Q_cathodic - Q_anodic) / Q_anodic, exactly as the channel bench measures it. It is
Python in ``model/`` and takes every parameter from block decks that it writes and runs
itself, at the corner and mismatch sample of the run, with the drawn memory core
extracted. The command bench ``model`` (``benches/model.py``) runs it at codes 1 to 15,
and at code 15 alone in a mismatch sample, which only feeds the spread at 750 uA. The
bench ``model_noise`` (``benches/model.py --noise``) runs codes 15 and 2 with the noise
estimate. The channel bench can call ``model.channel.predict(code=15, work=folder)`` for
one code, which costs about 20 CPU seconds.

Operation
---------

All currents below are taken relative to the source current I, measured into VRET at
2.7 V. One interval holds the memory from the fine hold (tick 4.5) to the end of the
cathodic phase (tick 25).

The untrimmed error is the held sink current at X = VRET against the source:

  E = r + f + s_k - s_a

where r is what the fine loop leaves of the current difference just before the fine
hold, f is the charge of the fine storage switches (G_f times the step of GF1 - GF2 at
the hold), s_k is the change of the held sink as X moves from its sampling level (about
1.1 V) to VRET, read from the sink's output characteristic, and s_a the same for the
source. The coarse hold's charge (gm_c times the step of GC) is printed beside them as
``coarse_injection``: the fine loop takes it out, and only its residue reaches r. The
model uses E as measured at X = VRET and prints the sum of the terms as
``untrimmed_terms``. Two closures hold the breakdown to the measurement:

  closure = (r + f + s_k - s_a) - E

  coarse closure = e_c + c + F - r

where e_c is the current difference just before the coarse hold, c the coarse injection
and F the fine loop's correction, G_f times the move of GF1 - GF2 from just before the
coarse hold to just before the fine hold. Row model_closure holds the first within
0.1 percentage points at every code, as closely as the model must agree with the
transistors, and row model_coarse_closure the second at code 15, so a wrong injection
equation shows even though E itself is measured.

Neither closure is exact. Since the coarse switch got its dummy, GC moves by 40 to
55 uV when X steps from its sampling level to VRET at tick 5 in the memory deck, and E
comes out 0.037 to 0.050 pp above the sum of its terms at code 15 (model_noise bench, tt
and ff_hot, memory core extracted). The X step term reads the sink's characteristic
from a staircase that X walks down afterwards, so it takes in the kicks of those steps,
but not exactly that of the step at tick 5; we have not found why the two differ. Before
the dummy the first closure stayed within 0.013 pp. The coarse closure was looser at low
codes before the dummy, where the fine loop corrected more than gm_c times the GC step
accounts for (0.31 pp at code 1 at ss_cold), and the bench prints its worst over the
codes as ``coarse_closure``, which no row judges.

The droop d(t) is the change of the held sink at X = VRET from tick 5.5 on, read at
eight points of the hold and interpolated. It enters the cathodic charge as its mean
over the phase (ticks 5 to 25), and each search trial at its own tick.

The search is replayed bit by bit. The count n = TRIM + 16 starts at 0; trial k sets
the next bit, HALF sources a half step into D, and the comparator keeps the bit when

  I - I (1 + E + d(t_k)) - T(n_trial) + H > I_th

where T(n) is the trim current, H the half step and I_th the comparator's threshold as
net current into X. T(n) is straight from count 0 to 16 and from 16 to 31, through the
trim currents measured at counts 0, 16 and 31; its zero offset is T(16). For an ideal
trim the search rounds E to the nearest step of I/400. A search that ends on count 0 or
31 raises CAL_FAULT, and the channel then gives no pulse at that code, so the model marks
the code blocked and gives it no mismatch figure (row model_blocked counts such codes).

In the phases the electrode (1 kOhm and 100 nF from VRET, empty at the start) moves ELEC
away from VRET: at 750 uA it falls from 1.95 V to 1.2 V in the cathodic phase and rises
from 2.7 V to 3.45 V in the anodic phase. The load terms L_k and L_a are the mean of the
sink and source output characteristics over those paths against their values at VRET.
The trim cannot take them out, because the electrode is not connected while the search
runs. The figure is then

  mismatch = (I (1 + E + mean d + L_k) + T(n) - I (1 + L_a)) / (I (1 + L_a))

A bench can add a test current drawn from D while the trim is on (the channel runs
offset_plus and offset_minus draw 4.0 and -8.25 steps of 750 uA / 400). The memory never
samples it, so ``predict`` adds it to E in the search and in the cathodic phase when it
is given the same current.

What the agreement with the transistors covers: E is measured from a memory transient
of the same cells at the same corner, not built from its terms, so agreement at code 15
checks the droop, load and trim terms and the search replay, not the breakdown of E. At
code 15 the search ends on trim 0 at every corner, so the runs with a test error, which
end near -4 and +8, carry their own agreement rows for the search replay and the trim
transfer.

The width difference of the two phases (5 to 7 ns, 0.005% to 0.007%) and the charge
that X and Y take at the phase edges are not modelled.

Held-current noise is an estimate. A .noise run of the memory in its sampling state
(coarse held, fine loop closed) gives the spectrum of GF1 - GF2. The part that the
fine hold stores and the anodic phase does not share is weighted by
\|1 - exp(-j 2 pi f D) sinc(f W)\|^2, with D the delay from the fine hold to the middle
of the anodic phase (172.5 us) and W its width (100 us), so slow noise that both phases
see drops out. The kT/C left on GC at the coarse hold is added through the fine loop's
reaction to a step on GC. The figure is three sigma of G_f times that voltage, in
percent of I.

Where the parameters come from
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Deck (written by ``model/decks.py``) and reading
   * - E, r, f, s_k, s_a, d(t)
     - memory deck: bias, DAC, source, sink with the extracted core, trim off, output
       switches and comparator, as in the channel. One transient a code (alterparam):
       sampling, the hold to tick 25 with ELEC at 2.7 V, ammeters at X and Y.
   * - sink and source characteristics
     - memory deck after the hold: ELEC falls from 2.7 V to 0.6 V in 0.3 V ramps of
       0.5 us through SK, then rises from 2.7 V to 3.7 V through SA. A 1.8 V step of X
       in 2 ns moved the held gate by 40 uV, which is why the levels ramp.
   * - T(0), T(16), T(31), H
     - memory deck after the hold: the trim cell on D in place, at X = 2.7 V, against
       the sink with the trim off.
   * - gm_c, G_f
     - core deck: the extracted core at the held voltages of D, GC, GF1, GF2 and its
       bias, two-point DC sweeps of GC, GF1 and GF2.
   * - I_th
     - comparator deck: the first trial of the search on the X load of the comparator
       trial bench, net current into X by bisection over nine runs.
   * - noise
     - noise deck: the sink's leaves in the sampling state with GC held through a
       noiseless 1 GOhm, no KLU. The fully-on nfet_g5v0d10v5 of the fine switches and of
       the isolation to the OTA are res_high_po of about their on-resistance there,
       because the kit gives such devices negative thermal noise, and SX is a short.

Figures
-------

Model bench and model_noise bench against the channel bench (channel_750 and
channel_100), all in the CI run of the release, memory core extracted, the other blocks
schematic, nominal matching:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Model, code 15
     - Channel, code 15
     - Model, code 2
     - Worst code (model)
     - Untrimmed, code 15
     - Noise, 3 sigma, codes 15 and 2
   * - tt
     - +0.080%
     - +0.069%
     - -0.105%
     - -0.139% (code 4)
     - +0.098%
     - 0.026%, 0.060%
   * - ss_cold
     - +0.072%
     - +0.085%
     - -0.060%
     - -0.135% (code 6)
     - +0.090%
     - 0.028%, 0.064%
   * - ff_hot
     - +0.093%
     - +0.065%
     - -0.125%
     - -0.144% (code 12)
     - +0.109%
     - 0.024%, 0.058%

The channel gave -0.057%, -0.012% and -0.077% at code 2 (tt, ss_cold, ff_hot). At code
15 the trim found is 0 at every corner, so the figure is the untrimmed error less the
droop and load terms. The closure of the model's terms against the measured untrimmed
error is -0.048, -0.016 and -0.058 pp at code 15 (row model_closure). Since the coarse
switch got its dummy, both injection terms are a few thousandths of a percent at code 15,
so the closure now tests mainly the X step term; a wrong sign on either injection term
moves it by less than 0.01 pp (design review, row 41).

At code 15 the noise meets the 0.03% of the plan. At code 2 it does not: a per-device
split of the noise deck at tt puts 0.037% in the memory device M_c and 0.018% in the
source's reference device, together 0.041%, before any other block. Most of the noise
lies between 10 kHz and 1 MHz, within the fine loop's bandwidth, so it is current noise
at X that the fine hold stores.
