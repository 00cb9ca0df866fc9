Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by working concrete
cases through it by hand: headroom, range, stability and start-up at the worst corner, the
sequences of the logic and the CPU time of the longest run. A second review of the plan
added three cases (rows 9 to 11). Each row gives the failing case, its severity, the fix
and the test or run that covers it. Figures name the bench, corner and view that made
them; "schematic" means every block as hand-written transistors with estimated wire loads.
Unless another run is named, the figures come from the CI run of the first whole channel
(`signoff run signoff/channel.toml`, schematic).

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
     - channel_750 and channel_100 release reset at the end of the VDD ramp at every corner and calibrate with the search on the comparator: no end code, mismatch worst -0.136% (channel_750, ss_cold). The run with VSTIM late is still to come (pending review_vstim_late).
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
     - Not covered yet: the rounding search is part of the search logic (pending search_logic and review_rounding).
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
     - Not run yet: the 890 uA case through the whole channel belongs to the crossing runs (pending crossings). The loops bench holds its regulation margin at 890 uA (0.408 V, ss_cold).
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
     - vstim_ok bench: rises at 4.32 to 4.34 V of VSTIM over VDD 1.62 to 1.98 V at every corner (row vstim_ok_trip); sequencer bench covers the 20-tick wait and the CAL_FAULT block. With VREF absent vstim_ok reads VSTIM present (pending review_vref_absent).
