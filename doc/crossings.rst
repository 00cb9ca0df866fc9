Crossing runs
=============

The three locked corners move everything in step. ss_cold has slow devices, the low
ends of both supplies, 0 C and high resistors and capacitors, and ff_hot has the
opposite of each. The specification's ranges let these move apart, and some blocks are
at their worst there. The amplitude is set by the res_high_po reference resistor, so slow
devices with low resistors drive the most current (886 uA at code 15) through the least
headroom, and fast devices at 70 C see their lowest gate drive when both supplies sit at
the bottom of their range. We ran the shortest bench of each block once at such
crossings, on the schematic view (every block as hand-written transistors with estimated
wire loads), outside CI.

Crossings
---------

The crossings are corners of `crossings/crossings.toml`, which includes
`signoff/channel.toml` and adds four ``[[corner]]`` entries. Included files add up, so
the locked corners and every row stay as they are. CI signs off `signoff/*.toml` only and
never reads this file.

===================  =======  =====  =====  ====  =========  ==============================================
Crossing             Process  VDD    VSTIM  Temp  Res, cap   Case
===================  =======  =====  =====  ====  =========  ==============================================
ss_cold_rc_low       ss       1.62   4.5    0     low        slow and cold; passives against transistors
ff_hot_low_supply    ff       1.62   4.5    70    low        fast and hot at the bottom of both supplies
ff_hot_rc_high       ff       1.98   5.5    70    high       passives against transistors
ss_cold_high_supply  ss       1.98   5.5    0     high       slow and cold at the top of both supplies
===================  =======  =====  =====  ====  =========  ==============================================

Slow and cold with ss_cold's own resistors and capacitors is ss_cold itself, which CI
runs, so the slow-and-cold case needs only the other set (low). That is also the case of
slow devices with low passives, and it gives the 890 uA of design-review finding 8
(886.5 uA at the source, source_out). The fast-and-hot crossing at low supply is a corner
of its own rather than ``--at vdd=1.62 --at vstim=4.5`` on ff_hot, because `signoff sim`
refuses ``--at vstim`` for a deck that never reads ``{vstim}`` (bias_op, vstim_ok).
Typical passives with ss or ff lie between the two sets and were not run.

Running them
------------

::

    make crossings
    make crossings BENCHES="memory loops trim channel_750"
    make crossings BENCHES=comparator_res CROSSINGS=ss_cold_rc_low

`crossings/run.py` runs one bench at one crossing at a time, each as
``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0 --schematic -j 1``
into its own folder ``build/crossings/BENCH/CROSSING``, and keeps what signoff printed
there beside the table of rows (``spec/table.md``) that signoff sim leaves. With
``--samples 0`` the mismatch rows are left out. Rows with an ``at`` still apply it, so
memory runs again at 70 C and at code 1, and outz runs at VSTIM 4.5 V only. A run that
leaves no table of rows makes the target exit non-zero. `crossings/tables.py` then writes
the record of every run, quoted as signoff printed it, into the generated section below.

Note that ``--corner`` replaces the corners of every row, so `signoff sim` also judges at
a crossing the rows that the specification holds at tt alone (amplitude_typical and
standby_power). Those verdicts are shown as printed and are not counted as misses here.

Misses
------

The runs recorded below (make crossings, schematic view, no mismatch samples; memory,
loops, outz and channel_750 run again after the last change to the memory's buffers)
missed two of the project's own rows and none of the specification's:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Crossing
     - Figure
     - Limit
   * - lshift_thin_stress
     - lshift_timing
     - ff_hot_rc_high
     - 1.9854 V
     - at most 1.98 V
   * - thin_stress_750
     - channel_750
     - ff_hot_rc_high
     - 2.0694 V
     - at most 1.98 V

Both are the overshoot of the kit's buffers on logic edges with VDD at 1.98 V, the case
that already misses at ff_hot and stands in signoff/pending. The crossing changes the
channel's figure by less than 1 mV.

At the three crossings the channel's amplitude (886.1, 845.6 and 641.1 uA) is outside the
727.5 to 772.5 uA of amplitude_typical, a row that the specification holds at tt alone;
it is inside the 600 to 900 uA of row amplitude. standby_power, also a tt row, is met
(27.8 to 31.3 uW against 60 uW). The channel's mismatch is +0.049%, +0.048% and +0.021%.

The 890 uA case of design-review finding 8 runs through the whole channel at
ss_cold_rc_low: 886.1 uA, mismatch +0.049%, and ELEC down to 0.926 V in outz, against the
0.9 V end of the electrode range. The comparator bench, which first fed a fixed 5 uA,
now takes its bias from the bias cell as the channel does (6.03 uA there) and decides
every trial. Some figures are met but close: the fine loop settles in 6.2 us at
ff_hot_rc_high (memory), of the 7.5 us that it has, and rail25 dips to 2.065 V under
switching load at ff_hot_low_supply (no row judges the dip).

Not run
-------

- channel_100, at every crossing. The crossings stress headroom and amplitude, which are
  worst at code 15, and source_out and trim print their code 2 figures at every crossing.
- sequencer, which is RTL in Icarus and has no analog corner.
- memcell_hold, the bench of the drawn memory core in its own configuration
  (signoff/memcell.toml). The crossing runs use ``--schematic``, so the memory core is
  simulated from its schematic there, while CI simulates it extracted.
- Mismatch samples, since every run used ``--samples 0``.
- ss or ff with typical passives, ss at 70 C, ff at 0 C, and ff with high passives at the
  low supplies.

Memory under mismatch at ff_hot_rc_high
---------------------------------------

The fine loop had the least time to spare at ff_hot_rc_high, where it settled X in
6.2 us in the runs above, and no mismatch sample had been run there. After the coarse
switch got its dummy, which removes the hold step that the fine loop used to cancel, we
ran the memory bench at that crossing with ten mismatch samples:

::

    python3 crossings/run.py --benches memory --crossings ff_hot_rc_high --samples 10 --out build/crossings_mismatch

This is ``signoff sim crossings/crossings.toml memory --corner ff_hot_rc_high --samples 10
--schematic -j 3``. `signoff sim` runs the sample rows at the corner that ``--corner``
names, so droop_mismatch, trim_range_mismatch and fine_settle_mismatch ran at the
crossing, with the memory core from its schematic as in every crossing run and the cells
of commit f66c56f. The fine settling time is the figure of row fine_settle: from the
coarse hold at tick 3 until the sink current at X stays within 0.01% of its value at the
fine hold. The error is the untrimmed error of row trim_range.

.. list-table::
   :header-rows: 1

   * - Sample
     - Fine settling (us)
     - Error (%)
     - Coarse step on GC (mV)
   * - none
     - 2.146
     - 0.0597
     - -0.0015
   * - 1
     - 1.077
     - 0.0744
     - -0.0047
   * - 2
     - 2.117
     - 0.0570
     - -0.0112
   * - 3
     - 2.397
     - 0.0589
     - -0.0079
   * - 4
     - 1.652
     - 0.0589
     - -0.0126
   * - 5
     - 1.692
     - 0.0622
     - 0.0088
   * - 6
     - 2.482
     - 0.0593
     - 0.0205
   * - 7
     - 2.079
     - 0.0605
     - 0.0270
   * - 8
     - 2.851
     - 0.0507
     - 0.0094
   * - 9
     - 1.411
     - 0.0587
     - -0.0062
   * - 10
     - 1.931
     - 0.0559
     - -0.0299

Every sample settles within 2.85 us, well inside the 5 us of fine_settle and the 7.5 us
before FINE opens, and every row of the bench is met there, the droop at 70 C being
-0.0004% to +0.015% over the samples. The rows hold the settling at code 15 only. At
code 1, where 0.01% is 5 nA, the same run settled in 6.17 us without mismatch, and the
corner runs give 4.9 to 5.1 us.

.. include:: crossings_runs.rst
