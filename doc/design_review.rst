Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by working concrete
cases through it by hand: headroom, range, stability and start-up at the worst corner, the
sequences of the logic and the CPU time of the longest run. A second review of the plan
added three cases (rows 9 to 11). Each row gives the failing case, its severity, the fix
and the test or run that covers it. Figures name the bench, corner and view that made
them; "schematic" means every block as hand-written transistors with estimated wire loads.
In rows 1 to 11 the figures come from the CI run of the first whole channel
(`signoff run signoff/channel.toml`, schematic) unless another run is named; in rows 12
to 19 they come from the CI run with the memory core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ss_cold, 890 uA: with D at 0.5 V the cascode gate must rise above VDD, the
       regulation amplifier rails and the sink falls back to a plain cascode.
     - blocks sink_load, cascode_stability, mismatch_750 at ss_cold
     - D regulated at 0.24 V, M_c Vdsat 0.12 V, cascode in an isolated p-well with its
       body on D, 0.2 V of gate margin.
     - loops bench: least room between the cascode gate and its rail 0.408 V at ss_cold, 890 uA included (row regulation_margin); outz: sink_load worst -0.035% at tt, 4.5 V
   * - 2
     - Reset released at the end of the VDD ramp: the bias is still settling when the
       fine hold stores the sink, and the search ends on an end code.
     - blocks both mismatch rows after power-up
     - The sequencer waits 6 ticks after reset release and after VSTIM returns; the bias
       settles to 0.1% in 25 us; a VSTIM loss forces a new calibration; CAL_FAULT flags an
       end code.
     - channel_750 and channel_100 release reset at the end of the VDD ramp at every corner and calibrate with the search on the comparator: no end code, mismatch worst -0.136% (channel_750, ss_cold). With VSTIM rising 200 us after the reset release, calibration starts 42.6 us after the VSTIM ramp ends and the interval gives 0.013 to 0.052% (rows vstim_late_wait and vstim_late_mismatch).
   * - 3
     - Fine loop with two integrators (X and the OTA charging C_f1/C_f2): 14 degrees at
       code 15 and 6 at code 2.
     - blocks fine_stability
     - The fine OTA drives C_f1/C_f2 from a low-impedance output, so X is the only
       integrator.
     - loops bench: fine loop worst 85.2 degrees at ss_cold over codes 1, 2 and 15 (row fine_stability); memory bench: fine loop settled 1.6 us after it closes, at tt
   * - 4
     - A two's-complement trim puts its largest PMOS-against-NMOS carry at zero trim,
       where a well-centred memory lands.
     - blocks mismatch_750
     - Offset binary: a fixed 16-step PMOS pedestal and 0 to 31 NMOS steps.
     - trim bench: DNL 0.004 step worst (ff_hot), monotonic at every corner (rows trim_dnl, trim_monotonic), at nominal matching
   * - 5
     - A sign-only search leaves a one-sided residual of up to a full step.
     - degrades mismatch_750 margin, risks model_agreement
     - A half step is sourced into D during each trial, so the search rounds.
     - logic bench: errors at k + 0.05 and k + 0.95 steps of both signs from 0 to 16 round to the nearest code (row logic_bench, 0 failures). The channel runs with a test error of +4.0 and -8.25 steps end on TRIM -4, -5, -4 and 8, 9, 7 at tt, ss_cold and ff_hot, with -0.107 to 0.035% and -0.044 to -0.012% (rows offset_plus_mismatch and offset_minus_mismatch).
   * - 6
     - A gap or skew of 10 to 20 ns between the edges that bound the two phases changes
       one width and not the other; a break-before-make gap stalls the sink.
     - degrades both mismatch rows
     - Make-before-break at tick 5 and tick 29 in hardware; both windows bounded by
       matched edges; the width difference is budgeted at 10 ns.
     - channel benches: cathodic minus anodic width 5.1 to 6.3 ns (rows width_match_750 and width_match_100); outsw_timing: make-before-break 4.2 ns (SA) and 4.9 ns (SK) at ff_hot
   * - 7
     - Y floats to VSTIM after the source turns off and SX then shares it onto X while the
       isolation device is driven from VSTIM; shifters power up at random.
     - breaks the voltage-stress rule
     - Isolation gates on a clamped 2.5 V rail; Y parked at VRET through SD; level
       shifters power up off.
     - channel benches: largest voltage across a thin device 1.883 V at tt and 1.726 V at ss_cold; ff_hot gives 2.055 V, which misses (pending thin_stress_750 and thin_stress_100); lshift_timing: shifter outputs stay below 0.044 V while VSTIM comes up first
   * - 8
     - res_high_po low and cold gives 890 uA at code 15; ELEC spans 0.92 to 3.59 V,
       outside the range the headroom budget assumed.
     - degrades margin at a required crossing
     - Headroom budgeted at 890 uA; ELEC range widened.
     - channel_750 at the crossing of ss devices with low resistors and capacitors (0 C, 1.62 V, 4.5 V): 886 uA, ELEC down to 0.926 V, mismatch +0.049% (crossing runs, memory core schematic there); the loops bench holds its regulation margin at 890 uA (0.408 V, ss_cold)
   * - 9
     - Nothing equalises C_f1 and C_f2 before coarse sampling, so the coarse memory samples
       the source minus the previous fine correction and the fine pair saturates after a
       few intervals.
     - degrades both mismatch rows from the third interval
     - C_f1 and C_f2 are driven to the OTA common mode while FRST is high (ticks 0 to 3),
       so every fine correction starts from zero.
     - memory bench: untrimmed error over three consecutive samplings spreads by 0.0058% at most (tt; row fine_repeat)
   * - 10
     - A CODE or EN change during a pulse skips the anodic phase or returns the wrong
       charge; a CODE change during the search mixes two codes.
     - breaks charge balance for a user action
     - CODE and EN are taken only between intervals; a started interval always finishes,
       shorting included; calibration restarts when CODE changes during it.
     - sequencer bench: 0 failures with CODE and EN changed at every tick of an interval and of calibration (row sequencer)
   * - 11
     - vstim_ok trips on a half-risen VSTIM because its threshold follows VDD, and the
       search keeps a wrong trim.
     - degrades both mismatch rows after power-up
     - vstim_ok compares a divider of VSTIM with VREF, so its trip point no longer follows
       VDD; after a later vstim_ok rise the sequencer waits 20 ticks (the longest VSTIM
       ramp); RST_N must stay low until VSTIM has reached 4.5 V; stimulation is blocked
       while CAL_FAULT is high.
     - vstim_ok bench: rises at 4.32 to 4.34 V of VSTIM over VDD 1.62 to 1.98 V at every corner (row vstim_ok_trip); sequencer bench covers the 20-tick wait and the CAL_FAULT block. With VREF absent OK stays at 5.3e-05 V at most, and the VREF gate trips between 0.665 and 0.821 V over the core supply range (rows vstim_ok_no_vref, vstim_ok_vref_trip_low and vstim_ok_vref_trip_high).

Review of the first whole channel
---------------------------------

The first whole channel was then read as at a design review, with its netlists, its
benches and the waveforms of a CI run at the three corners, and with extra runs made for
the purpose. Every transistor row met its limit on the schematic; the rows below are what
they did not see.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - Power-up with VRET at 2.7 V and VSTIM rising from 0: the drain junction of the
       anodic PMOS switch conducts into its VSTIM well, so 1.5 nC left the electrode
       (-1.7 mA peak) before reset release at every corner, and a 1 ms ramp or a VSTIM
       loss would move 0.1 to 0.2 uC.
     - unbalanced charge into the electrode outside any pulse
     - Supply rule: VRET is generated from VSTIM and never leads it, up or down. The
       benches ramp VRET with VSTIM.
     - rows powerup_charge_750 (channel_750: -0.0002 to -0.0003 nC at every corner, peak
       13 to 135 uA for a few ns while VDD comes up) and powerup_charge_slow (powerup
       bench, 1 ms VSTIM ramp: at most -0.0003 nC)
   * - 13
     - When the coarse switch closes X rings at 36 MHz with a damping ratio near 0.06 at
       ss_cold: the coarse loop had 16 degrees of phase margin and no probe.
     - coarse loop near oscillation, worse at 890 uA and with the extracted core
     - Isolation device and outer switch widened, and a 2 pF MIM bridge across the inner
       switch, switched in by a new sequencer output LEAD that opens half a tick before
       COARSE, so that the leakage buffer's offset never reaches GC.
     - row coarse_stability (loops bench, Tian probe at codes 1 and 15 and 890 uA): 53
       degrees at ss_cold and 890 uA, the worst over the corners
   * - 14
     - The trim step was I/413 (tt) to I/420 (ss_cold) and TRIM = 0 sat -0.45 to -0.86
       step from zero, so the top of the trim was +3.37% instead of +3.75%.
     - the trim missed its specified range
     - Every trim reference built from the same units as the steps; the NMOS reference
       drain held at the level of D by an OTA that samples D. The source, which gave up
       to 2.5% more than ten times IDAC at code 1, now stays within 0.2%.
     - rows trim_top, trim_zero and trim_bottom at codes 15, 2 and 1 (trim bench, every
       corner): end points within 0.025 step and zero within 0.014 step; rows
       source_ratio_c1, _c2 and _c15 (source_out bench, within 0.19%)
   * - 15
     - trim_dnl, trim_monotonic and comparator_decides were judged at nominal matching,
       where identical devices make them true by construction.
     - rows that could not fail
     - Ten fixed-seed mismatch samples; the comparator is stated as the current at X that
       it must resolve in one trial (a quarter step at code 1, 31 nA).
     - rows trim_dnl_mismatch (DNL 0.18 step worst of 10, tt), trim_monotonic_mismatch and
       comparator_resolves_mismatch (every sample resolves 31 nA, the worst just so)
   * - 16
     - The review table named placeholders instead of its covering runs, and the README
       showed a placeholder instead of its results table, and a plot that was missing.
     - the record claimed coverage that it did not show
     - Both tables written from the CI run; this table names its rows and pending keys.
     - README results table and this table

Review of the changes to the plan
---------------------------------

The changes made while closing the corners (the memory split into a drawn core and
schematic leaves, the switched lead of the coarse loop on a new sequencer output LEAD,
and the supply rule for VRET) were reviewed by working cases through them, with runs of
the memory, loops and channel benches and of the sequencer in Icarus in a copy of the
project. Three faults came out; none failed a row at the time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The floating node of the coarse lead leaks onto GC: at ff_hot and 70 C the droop
       went from -0.030% to -0.096% at code 15 and to -0.168% at code 1, which no row
       measured.
     - margin lost on the droop row at low codes
     - The lead switch narrowed to 16 um with the floating node on its smaller drain
       side; the droop is now also judged at code 1.
     - rows droop and droop_code1 (memory bench, 70 C, every corner): -0.072% at code 15
       (tt) and -0.121% at code 1 (ff_hot), the worst over the corners
   * - 18
     - The supply rule was tested on the way up only. With VSTIM lost for 50 us during a
       cathodic phase, 2.84 nC left the electrode with VRET following VSTIM, and 60.7 nC
       (1.39 mA peak) with VRET held at 2.7 V.
     - charge into the electrode during a brown-out, left to the system
     - The rule is stated as a number: VRET at most 0.3 V above VSTIM at every instant,
       collapse included.
     - rows vstim_loss_imbalance, vstim_loss_end_imbalance and
       vstim_loss_end_no_lead_imbalance (rows 20 and 21 below)
   * - 19
     - For the half tick between LEAD and COARSE the coarse loop runs without its lead,
       at 25 degrees at ss_cold, and nothing judged that state.
     - an unchecked loop state
     - The state is probed and held to a floor of its own; the sequencer testbench checks
       that LEAD is never closed while COARSE is open, a restart included.
     - rows coarse_stability_lead_open (loops bench, 890 uA: 30 degrees at ss_cold) and
       sequencer

The cases that held: LEAD only ever high while COARSE is high, after reset, across a VSTIM
loss and across restarts; the half tick without the lead settles the lead switch's charge
(GC unchanged before COARSE falls); X's steps move GC by 20 uV with or without the lead
path; the thin side of the coarse switch stays above -0.16 V; no thin device above 1.59 V
in the memory bench at any corner, the 1.62 V crossing included; the untrimmed error stays
at 0.095% to 0.141% over ten samples at ff_hot.

Review of the on-chip search and of the park block
--------------------------------------------------

Three more reviews worked cases through the later changes, each in a copy of the
project with its own runs. The first took the on-chip search, the VREF-present gate of
vstim_ok, the runs with VSTIM late and lost, and the compliance and logic benches. Its
faults led to the park block and to the runs with a test error of the sink, and the
second review took those, with the model. The third took the asynchronous clear of the
vstim_ok synchroniser that came out of the second, in Icarus and the flow only (rows 27
to 30). Figures in the last column come
from the CI run with the memory core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The VSTIM-loss run lost VSTIM at tick 15 with VRET kept 0.3 V above it, the one
       case where nothing can conduct. At tick 24, the end of the cathodic phase, ELEC
       went to -0.43 V (tt) and -0.61 V with VRET falling together with VSTIM, and up to
       8.3 nC moved while VSTIM was away.
     - the row could not fail for the case it was written for
     - Losses at tick 24 with both ends of the allowed VRET lead, at every corner. The row
       now counts the charge by its sign against what the interval had delivered: every
       case so far discharges the electrode.
     - rows vstim_loss_imbalance, vstim_loss_end_imbalance and
       vstim_loss_end_no_lead_imbalance: added imbalance at most -13.2, -24.8 and -24.9 nC over the corners (negative: the electrode discharged)
   * - 21
     - In the same loss at tick 24, X, the fine OTA input, D and the coarse gate followed
       ELEC below ground, and thin devices saw 2.22 V (tt) and 2.42 V (ff_hot).
     - breaks the 1.98 V rule while VSTIM is away
     - A new block, park: ON gated by OK directly, a clamp from VDD that shorts ELEC to
       VRET once VRET has fallen, and a weak pull-up on the OTA input while parked.
     - rows vstim_loss_thin_stress, vstim_loss_end_thin_stress and
       vstim_loss_end_no_lead_thin_stress: 1.861 V at most at tt and ss_cold; 2.020 V at ff_hot, the logic-edge overshoot of every ff_hot run (pending with thin_own_stress_750)
   * - 22
     - The channel runs end on trim 0 and -1, so a swap of trim bits 0 and 3 between the
       logic and the trim cell passed every row (0.0349% instead of 0.0350%, tt).
     - a wiring slip that CI could not see
     - Channel runs with a test current of +4.0 and -8.25 steps drawn from D while the
       trim is on, each at least a quarter step from a rounding boundary at every corner,
       and the swap planted as a fault.
     - rows offset_plus_mismatch and offset_minus_mismatch: -0.107 to 0.035% and -0.044 to -0.012%, TRIM -4, -5, -4 and 8, 9, 7 at tt, ss_cold and ff_hot; fault
       channel_trim_bits_swapped, caught by offset_plus_mismatch at every corner (-1.05% to -1.34%)
   * - 23
     - The VREF gate of vstim_ok trips at 0.665 to 0.821 V over the core supply range, and
       its row saw only the corner's own supply.
     - a spread the row hid
     - The bench ramps VREF at VDD 1.62 V, the corner's supply and 1.98 V.
     - rows vstim_ok_vref_trip_low and vstim_ok_vref_trip_high: 0.665 to 0.821 V over the corners
   * - 24
     - With ON gated by OK, a 2.5 us dip of VSTIM to 4.0 V at tick 15.1 turned the sink
       off between two clock edges. The sequencer never saw it, ran the anodic phase in
       full and left -2.05% in that interval (tt).
     - unbalanced charge from a brief brown-out, with nothing flagged
     - A low OK now clears the sequencer's synchroniser of vstim_ok at once, so every dip
       parks the channel, shorts the electrode and forces a new calibration.
     - row vstim_dip_mismatch (the interval after the new calibration): -0.176 to -0.144% before the repair of row 31, a new calibration 111.7 us after the dip at every corner; logic
       bench, VSTIM lost at every tick of a search
   * - 25
     - The clamp's gate has no more than VDD, so it does not conduct while ELEC and VRET
       are above about 1 V, as with VREF absent and VRET at 2.7 V. Its cell and failure
       note said that it shorts ELEC whenever VSTIM or VREF is missing.
     - the documented behaviour was wrong
     - Both now state the condition. Nothing relies on the clamp for shorting while VRET
       is present.
     - park cell and the failure note on the VSTIM loss
   * - 26
     - At code 15 the agreement row compares two simulations of the same held current, and
       the trim is 0 at every corner, so the model's search replay and trim transfer were
       never compared with the transistors.
     - a row that could not fail for the reason it exists
     - The model takes the bench's test current, and the runs with a test error print
       their own agreement. The model note says what the agreement does not cover.
     - rows offset_plus_agreement and offset_minus_agreement: 0.015 and 0.019 pp at their worst corner

   * - 27
     - The cleared synchroniser of vstim_ok fed 34 registers of the sequencer directly,
       among them every switch drive. A clear landing within 2.5 ns (slow) or 0.8 ns
       (fast) of a rising edge could reach some of them and not others.
     - a tick of disorder or a metastable switch drive after a dip at the wrong moment
     - A third flop without the clear, so the sequencer only ever sees a clocked level.
       The sequencer parks one edge later, while the park block still turns the analog
       blocks off at once.
     - logic bench and sequencer bench (search start one edge later, every loss and dip
       case parked); no gate-level simulation with delays was run
   * - 28
     - The flow times the clear of that synchroniser against the assumed input delay, and
       the constraints described vstim_ok as an input that only lands in a synchroniser.
     - a timing report that says nothing about the new path
     - The constraints and the flow note describe the clear and why the third flop makes
       its timing irrelevant. No check for paths through a clear was added.
     - flow note; flow bench (0 violations, hold slack 0.24 ns at the fast corner)
   * - 29
     - A dip of vstim_ok within the first two ticks after reset release gets the 6-tick
       settling wait, not the 20-tick ramp wait.
     - low: VSTIM is up by the supply rule, and the 20-tick wait after reset would break
       the calibration time
     - Kept and stated in the RTL.
     - sequencer bench, reset released with vstim_ok low
   * - 30
     - No logic test applied a dip of vstim_ok shorter than a tick.
     - the new behaviour was covered by the ngspice dip run only
     - The sequencer bench applies a 3 ns dip in the middle of a cathodic tick and checks
       the park and the ramp wait (the RTL before the change fails it).
     - row sequencer

The cases that held: the comparator's decision reaches the logic well before the falling
edge that takes it; the trim never changes while X integrates; a code change at any tick
of a search restarts it cleanly; calibration ends 115 to 120 us after an unaligned reset
release; the clamp leaks at most 7.2 pA into ELEC in operation and adds 148 to 167 fF;
and the regulation amplifier fault moves the model's row for the reason its patch gives
(row model_codes with the fault: -1.35% to +1.43% over the corners in CI; on the resized amplifier of row 32 the same slip turns the sink off, and the fault now aims at trim_range, row 38). Not checked by these reviews: slow VSTIM ramps with VSTIM late, a metastable
comparator, the VREF gate under mismatch, and power-up with VREF late.

Repairs after the review of the channel with its core drawn
-----------------------------------------------------------

A review of the whole channel with its memory core drawn and extracted read its
netlists, waveforms at tt, the drawn core, the model, the logic and the flow, and ran
the channel at codes, loads, intervals and supply crossings that CI does not run. Its
cases are rows 31 to 36; rows 37 and 38 are smaller faults found with them. Figures in
the last column name their run; "CI" is the sign-off run of `make check` on a clean
clone, with the memory core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - After a VSTIM dip the anodic window ran 2 us past the SA edge into shorting,
       while the electrode still held about 6 nC of the cut pulse. 0.11 to 0.13 nC of
       discharge through SS counted as anodic charge (vstim_dip_mismatch -0.14 to
       -0.18%), and a cut pulse was shorted for only 180 us before the channel
       calibrated again.
     - a row measured the electrode, not the channel
     - Both phase windows end 100 ns past their own SK and SA switch edges. A loss of
       vstim_ok during a pulse makes the wait before the next calibration a whole
       interval (200 ticks), and a second loss starts it again.
     - rows elec_left_750, elec_left_100 and elec_left_dip (charge on the electrode
       when an interval starts); vstim_dip at tt: -0.0012 nC left, mismatch +0.068%, new
       calibration 1011.7 us after the dip; sequencer bench, loss in a pulse, a second
       loss and a 3 ns dip (the RTL before the change fails three of its checks)
   * - 32
     - Held-current noise of 0.121% (three sigma) at code 15 and 0.148% at code 2
       against the plan's 0.03%, 71% of it 1/f noise of the reference chain, and no
       row judged it.
     - a spread from pulse to pulse, and one sample of it frozen into the trim
     - The DAC's leg gates, the regulation amplifier's input gate and the memory's PMOS
       bias line are held on capacitors a few microseconds after ON rises, before the
       memory samples; longer DAC elements with a 20 uA reference.
     - rows noise_750 (met, 0.026% at tt) and noise_100 (0.060% at tt, out of reach
       with three recorded attempts: M_c and the source's reference alone give 0.041%
       at code 2), model_noise bench
   * - 33
     - The coarse hold step (-0.31 mV on GC, -0.45% of the held current) took 53 to 59%
       of the fine OTA's input range, and at ff with high passives X still moved when
       FINE opened; that crossing never ran under mismatch.
     - the fine loop might not settle under mismatch at a crossing
     - The outer coarse switch is thick on COARSEI and opens after the inner one, a
       half-size dummy on GC takes back the inner switch's charge, and the inner switch
       and dummy sit in an isolated p-well on MC.
     - memory bench, three corners: step on GC under 10 uV; rows fine_settle and
       fine_settle_mismatch (ten samples); memory at ff_hot_rc_high with ten samples in
       the crossings note, settling within 2.85 us
   * - 34
     - At ss, 0 C, VDD 1.98 V and VSTIM 5.5 V our own devices reached 2.040 V and the
       kit buffer 2.055 V, while the pending reasons said ff_hot only.
     - thin-oxide stress at a corner inside the ranges
     - Thick bit complements and dump switches in the DAC, a thick park cell, slowed
       inputs and loaded outputs on the inverters behind kit buffers. What is left lies
       in the kit buffer and in the fine OTA outputs, which any kick past the rail takes
       over 1.98 V at that VDD.
     - row thin_own_stress_750_ss_high (2.0014 V on the fine OTA output) and bench
       logic_edges (row logic_edge_stress, 1.994 to 1.995 V), both out of reach with four
       recorded attempts; the kit buffer rows out of reach with three
   * - 35
     - The fine pair's diffusion broke into five islands, so XMF1 and XMF2 sat at
       different distances from diffusion edges (5.6 mV of gate voltage through the kit
       model's sa and sb), and no check guarded the centroids of the matched arrays.
     - matching worse than drawn
     - Each pair unit gets an island of its own, so both devices see the same
       surroundings; the drawn size is printed from the cell's bounding box.
     - tests/test_layout.py on the built GDS (centroids of C_f1, C_f2 and of the two
       devices' fingers, gate distances to the diffusion edges); a patched layout with
       every C_f1 unit above every C_f2 unit still passes LVS and the test finds it
       18.8 um off centre
   * - 36
     - The model's injection terms were computed but never compared with the measured
       untrimmed error, so a wrong term would still pass model_agreement.
     - a model equation that no row could catch
     - The model prints the closure of its terms against the measured error, overall
       and for the coarse step, and marks a code whose search ends on an end code as
       blocked instead of giving it a mismatch.
     - rows model_closure, model_coarse_closure and model_blocked; model_noise at tt:
       closure -0.032 pp, coarse closure +0.024 pp, no blocked code
   * - 37
     - The comparator's resolution was found on a x2 ladder, so a sample at the limit
       only lay somewhere between 15.6 and 31.25 nA; the source's device comments gave a
       gm/ID of 12 where the operating point gives 3.1.
     - a figure that could not fail where it mattered
     - Bisection to 1 nA after a 125 nA trial of the opposite sign; comments corrected.
     - comparator_trial: 5 nA at tt, worst sample 17 nA (sample 7)
   * - 38
     - On a loaded machine the model bench ran past signoff's 10-minute limit, so
       model_codes had no value and CI failed.
     - CI failed for time
     - The every-code sweep runs only in the nominal runs, each command bench carries a
       time limit of at least three times its unloaded run, the planted regulation
       amplifier fault aims at trim_range on the memory bench, and CI prints
       each bench's wall time.
     - wall-time table of the CI run

Review of the abort wait, the charge windows, the coarse switch and the held lines
-----------------------------------------------------------------------------------

The changes that answered the review of the drawn core were then worked through case by
case: the 200-tick wait after a cut pulse, the charge windows bounded at the switch edges,
the coarse switch with its dummy, the held bias lines, the slowed logic inputs of the
thin-oxide fixes, the islands of the fine pair and the model closures. The runs were
Icarus testbenches of our own on the sequencer's RTL, outside the repository, the vstim_dip
and vstim_loss_end benches at tt, the memory bench at codes 2 and 15 at the three corners
and at code 1 at tt, at ff_hot and at 70 C, the bias_op, source_on and sequencer benches,
and in a copy of the project four bench variants: the memory deck with ON held high for
65 ticks, the same deck with the code stepped while ON is high, the logic_edges deck
timing the ON and bit edges, and the model bench at tt with its closures recomputed for a
reversed sign. Wherever a bench holds the memory core it was simulated from its
extraction, and the other blocks from their schematics. Every row met its limit at its
own conditions in these runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 39
     - A reset clears the flag that keeps a cut pulse shorted for a whole interval. With
       RST_N held low through a VSTIM loss in the cathodic phase, as the first supply
       rule under Operating conditions in the datasheet reads, and released a tick after
       vstim_ok returns, SS opens for the next pulse 25.5 ticks after VSTIM is back. A
       one-tick reset 30 ticks into the wait leaves 54 ticks of shorting.
     - unbalanced charge after a brown-out that the system answers with a reset, which
       no row sees
     - After every reset release the sequencer starts no interval until 200 ticks have
       passed, with SS closed until then. Calibration still runs at once, so cal_time is
       unchanged, and the first pulse after a reset comes up to 1 ms later. The sequencer
       bench adds a reset during the wait and one held through a loss.
     - Icarus testbench outside the repository. In vstim_dip at tt the cut pulse left
       38.7 nC on the electrode, and the shorting had brought it to 13.4 nC after 25.5
       ticks, 3.4 nC after 54 ticks and 0.003 nC after 200 ticks.
   * - 40
     - A CODE change during calibration restarts it with ON still high, so the DAC code
       changes while Q and IBH are held. The DAC cell and the note DAC hold and bit edges
       say that the code changes only while ON is low. ON then stays high from the first
       start of the search to the end of the first anodic phase, 101 ticks after three
       changes and 65 ticks with none. A step from code 2 to 15 with the lines held left
       IBH 2.9 to 4.2 mV and Q 0.33 to 0.47 mV below a fresh hold, and the source at
       code 15 0.24% (ff_hot) to 0.39% (ss_cold) low.
     - low, because the memory samples the same source and the balance holds, but the
       first pulse after such a restart is weak by that much
     - A code change in calibration goes through one tick with ON low, so that the lines
       are sampled again at the new code, and the sequencer bench checks that the DAC
       code never moves while ON is high. The comment and the note then hold as written.
     - Icarus testbench outside the repository. A copy of the memory deck with ON high
       for 145 us and the code stepped from 2 to 15 at 60 us, against a fresh hold at
       code 15 (tt, ss_cold and ff_hot).
   * - 41
     - Since the coarse dummy, both injection terms are too small for the closure rows to
       see their sign. At tt the fine injection is at most 0.0003 pp at every code and the
       coarse injection 0.003 to 0.015 pp. With the sign of the fine injection reversed,
       model_closure goes from -0.0393 to -0.0392 pp. With the coarse injection reversed,
       model_coarse_closure goes from 0.0003 to -0.0049 pp at code 15 (0.062 to 0.031 pp at
       code 1, which no row judges). Both limits are 0.1 pp. The first closure now tests
       only the X step term, 0.066 to 0.161 pp.
     - rows that cannot fail for the reason they exist
     - Judge the injection equations where the injection is large: a core deck in the
       model bench with the dummy's gate held low, so that the hold step is about -0.3 mV
       as before the dummy, with its coarse closure held to 0.1 pp, and the reversed sign
       planted as a fault that this row must catch. Channel model should say what the
       closures still test.
     - model bench at tt in a copy of the project, with the closures recomputed from the
       printed terms for one reversed sign
   * - 42
     - fine_repeat and fine_settle are judged at code 15 only. At code 1 the second of the
       memory bench's three samplings reads 0.034 pp (tt) and 0.029 pp (ff_hot) below the
       other two, beyond the 0.025% that fine_repeat holds, and the fine loop settles in
       4.71 us at tt and 5.05 to 5.12 us at 70 C, against the 5 us of fine_settle. At code
       15 the same runs give 0.002 to 0.009% and 0.85 to 2.15 us.
     - margin that no row sees, about a seventh of a trim step at code 1
     - Judge both rows at code 1 as well, as droop_code1 does for the droop, and find why
       the second sampling differs. It is the one that follows the bench's 25-tick hold.
       The single tick with ON low before it is not the cause, because with 50 us there
       instead it still read 0.034 pp low (tt).
     - memory bench at code 1 (tt, ff_hot, and tt and ss_cold at 70 C) and at code 15
       (tt, ss_cold, ff_hot). A copy of its deck with ON low for 50 us before the second
       sampling (tt, code 1).

What became of these rows: row 40 is repaired. A code change in calibration now parks
the channel for one tick with ON low before the new search, and the sequencer bench
checks at every half tick that the DAC code never moves while ON is high (the RTL
before the repair fails that check in 14 of the 16 cases of its restart loop). Row 39
is answered by a rule in the datasheet (RST_N held low until 200 ticks after VSTIM is
back) and stays open in the RTL, because the proposed repair puts 1 ms between every
reset release and the first pulse, which would add 1 ms to every channel bench. Rows 41
and 42 are open: neither a core deck with the dummy held off nor rows at code 1 were
built, and the figures above are the ones that stand.

The cases that held, with their figures:

* The 200-tick wait. A loss at every tick of an interval, as a 3 ns dip in the middle of
  a tick, a 3 ns dip just after a rising edge or a 2-tick loss, gave a new calibration
  exactly 203 ticks after vstim_ok returned, with the channel parked (SS, SD and SR
  closed, ON, SX, SK, SA, COARSE, LEAD, trim and strobe open) all the while. A loss in
  the last tick lets the next interval start for one tick (ON, SX and COARSE, never SK)
  before the third synchroniser flop parks it, and that interval's loss then gets the
  whole wait too. A loss at any tick of a calibration gives the 20-tick wait (a new
  search 23 ticks after vstim_ok returns), and a second loss 1 to 198 ticks into the
  wait starts it again. CAL_DONE falls with the loss, and CAL_FAULT keeps its value
  until the next search, which clears it. The sequencer bench passed (row sequencer, 0
  failures), its late vstim_ok case included.
* The charge windows. In vstim_dip at tt the channel calibrated again 1011.7 us after
  the dip and the next interval gave +0.068% (vstim_dip_mismatch) with 0.0012 nC on the
  electrode at its start (elec_left_dip). Both windows open with under 2 nA flowing. The
  anodic window closes with 0.5 uA of shorting current, and the 2 us after it carry 1.0
  pC, 0.0013% of the phase. The simulator steps 0.03 to 0.7 ns at the four switch edges,
  so no edge falls between distant saved points. The widths were 100.006 and 99.999 us.
  No bench takes a balance from a cut pulse.
* The coarse hold step. XMS3 follows COARSE, XMS1 and XMS2 follow it through a level
  shifter and XMD through 0.2 MOhm and 1 pF, so the order holds by construction at every
  corner. The step was -0.005 to +0.010 mV at code 15, -0.003 to +0.008 mV at code 2 and
  +0.001 to +0.007 mV at code 1 over the corners and temperatures (+0.0095 mV at ff_hot
  and code 15, where the note Coarse hold step that a dummy alone could not take back
  gives -0.005 to -0.002 mV). The droop at 70 C was +0.009 to +0.022% at code 1 and
  +0.003 to +0.009% at code 15, against the 0.2% of the droop rows. The largest voltage
  across any of our thin devices over the whole of vstim_dip and vstim_loss_end at tt,
  power-up included, was 1.828 V, and the loss gave -27.9 nC (vstim_loss_end_imbalance,
  the electrode discharged).
* The held lines. With ON high for 65 ticks at 70 C, Q and IBH moved by 0.1 uV at most,
  VBH by +105 to +167 uV and VBP by +182 to +261 uV over 314 us. D moved by 2.4 uV at
  most, the source by 0.0002% at most and the held sink by +0.007 to +0.021%, the coarse
  droop included. ON falls at tick 49 of every interval, so the longest hold is a
  calibration running into its first pulse, 65 ticks, and longer only with the code
  changes of row 40. The bias draws 13.9, 15.8 and 18.0 uA in standby at ss_cold, tt and
  ff_hot (bias_standby), and the hold circuits have no static path while ON is low. The
  source settles in 4.67, 4.04 and 3.50 us at code 1 (source_settle) and the fine loop
  in 0.85 to 2.15 us at code 15, both well before the coarse hold at tick 3.
* The slowed logic inputs. Before 0.2 pF went on ON (the fourth attempt on own thin
  devices), at ss_cold ON left the park block 7.4 ns (rising) and 9.2
  ns (falling) after the kit buffer, the blocks' own ON inverters switch 8.1 to 12.0 ns
  after it and the source's shifter 9.3 and 12.7 ns after it. The DAC bit complements
  follow their bits in 0.25 to 0.69 ns. At tt and ff_hot these are 3.2 to 7.8 ns. ON
  moves only at tick 0 and with SA's opening edge, and the strobes run in calibration,
  so no slowed edge comes near a strobe, and the source's later turn-off stays inside
  the anodic window's 100 ns.
* The fine pair. The layout as it was before the islands fails the layout test on its
  surroundings, and the built core passes it. Every finger of XMF1 and XMF2 sits 0.29
  and 1.58 um from its island's edges, 0.69 um from the neighbouring islands and 0.79
  and 1.77 um from the next gates, and the centroids of the two gates and of the two
  capacitors coincide.
* Blocked codes. The model bench at tt blocked no code, and its test with a blocked code
  gives that code no mismatch figure.

Not checked here: the channel_750 and channel_100 benches at any corner, so neither the
standby_uw nor the width rows, vstim_dip and vstim_loss_end at ss_cold and ff_hot, the
powerup and vstim_late benches, the model bench at ss_cold and ff_hot, the model_noise
bench, any mismatch sample, and the sequencer at gate level with delays.

The channel's view
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 43
     - Logic inputs from kit buffers, ss_cold: a clock sample between the input bridge's
       thresholds reached the sequencer as x and stepped it twice.
     - view only, strobes a tick early
     - One bridge threshold at 0.5 VDD.
     - channel_100_kit_drive, tests/test_bridges.py
