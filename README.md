# dalstimbalance

dalstimbalance is a charge-balanced biphasic stimulator channel for an implantable
deep-brain or spinal-cord stimulation chip, on SKY130. It drives one electrode with a
cathodic-first pulse of 50 to 750 uA (CODE 1 to 15, 50 uA a step) from a 4.5 to 5.5 V
stimulation rail, with its control and memory on a 1.62 to 1.98 V core. The anodic
source is a cascoded PMOS mirror of a 4-bit DAC. The cathodic sink does not match it by
sizing: just before every cathodic phase a dual-loop current memory cell samples the
source current and then plays it back into the electrode. A 5-bit signed trim, found by
a successive-approximation search on a comparator at start-up and after every change of
amplitude, removes what the memory leaves, and shorting to the return clears the rest
before the next interval. The main figure is the charge mismatch after calibration: at
most 0.5% at 750 uA.

Every block is hand-written SPICE in `cells/`, sized from gm/ID tables that
`gmid/sweep.py` builds from ngspice sweeps. The sequencer with its trim search is
synthesisable SystemVerilog in `rtl/`. It runs beside the transistors in ngspice through
d_cosim (Icarus) behind kit standard cells, and goes through the stock OpenROAD flow on
sky130_fd_sc_hd. A Python model in `model/`, fitted at every corner from block decks that
it runs itself, predicts the mismatch at every code and is compared with the transistors
at 750 uA. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
   VREF                                            VSTIM
    |                                                |
   bias --> dac (4 b) ---- IDAC -----------------> source (pfet_g5v0d10v5, 1:10)
    |        '-- ITREF --> trim                      | Y
    |                       | into D                 +-- SA ------------------+
    |                       v                        +-- SD -- VRET           |
    '--------------------> memcell                   '-- SX --+               |
             coarse M_c on C_c, fine pair and OTA,            |               |
             C_f1 and C_f2, leakage buffers,                  |               |
             regulated g5v0d10v5 cascode --------------- X ---+               |
                                                              +-- SK ---------+-- ELEC -- 1 k -- 100 n -- VRET
                                                              +-- SR -- VRET    ELEC -- SS -- VRET
                                                              '-- comparator (X against VRET) --> stim_ctrl

   stim_ctrl (sequencer and trim search): CLK, RST_N, EN, CODE in; CAL_DONE, CAL_FAULT out; every switch through lshift
   rail25: clamped 2.5 V rail for the isolation gates; vstim_ok: tells the sequencer VSTIM and VREF are up
   park: turns the analog blocks off and clamps ELEC to VRET from VDD while vstim_ok is low
```

## Results

The table is written by `doc/results_table.py` from the report of
`signoff run signoff/channel.toml --release`. Every block is hand-written
transistors; the memory core `memcell` is simulated from its layout's extraction wherever
a bench holds it, and the other blocks from their schematics with estimated wire loads.
Each row gives the worst figure over its corners or samples. Rows marked "own" are the
project's rows for the design-review cases and the block budgets; the others are the
locked rows of the specification. The model rows are figures of the Python model, the
logic rows come from the RTL in Icarus and the flow rows from the routed sequencer.

Every locked row is met. Ten own rows are not, and stand in `signoff/pending` as out of
reach with their recorded attempts (`doc/attempts/`), which the release run accepts. Nine
are thin-oxide stress rows at VDD 1.98 V, the limit of a thin device, where any kick past
a rail fails: the kit's buffers reach 2.055 V and our own devices 2.005 V. The tenth is
the model's held-current noise at code 2, 0.064% against 0.03%. The table comes from
`signoff run signoff/channel.toml --release` of this design on 8 cores, in which the
channel's rows took 3245 s and its planted faults 642 s.

| Row | Figure | Corners | View | Limit | Worst figure (where) | Status |
|---|---|---|---|---|---|---|
| mismatch_750 | channel_750.mismatch_pct | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.5 to 0.5 % | 0.08488 % at ss_cold | met |
| mismatch_100 | channel_100.mismatch_pct | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -1 to 1 % | -0.07661 % at ff_hot | met |
| droop | memory.droop_pct | tt, ss_cold, ff_hot, temp 70 | memcell extracted, rest schematic | -0.2 to 0.2 % | 0.00871722 % at ff_hot temp=70 | met |
| droop_mismatch | memory.droop_pct | tt, 10 mismatch samples, temp 70 | memcell extracted, rest schematic | -0.2 to 0.2 % | 0.00996146 % at tt temp=70 sample 7 | met |
| trim_range | memory.error_pct | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -3.75 to 4 % | 0.0782671 % at tt | met |
| trim_range_mismatch | memory.error_pct | tt, 10 mismatch samples | memcell extracted, rest schematic | -3.75 to 4 % | 0.0670593 % at tt sample 4 | met |
| source_load | outz.source_load_pct | tt, ss_cold, ff_hot, vstim 4.5 | memcell extracted, rest schematic | -0.25 to 0.25 % | -0.0443418 % at ff_hot vstim=4.5 | met |
| sink_load | outz.sink_load_pct | tt, ss_cold, ff_hot, vstim 4.5 | memcell extracted, rest schematic | -0.25 to 0.25 % | -0.0479954 % at ff_hot vstim=4.5 | met |
| amplitude_typical | channel_750.i_anod_ua | tt | memcell extracted, rest schematic | 727.5 to 772.5 uA | 745.33 uA at tt | met |
| amplitude | channel_750.i_anod_ua | tt, ss_cold, ff_hot | memcell extracted, rest schematic | 600 to 900 uA | 851.014 uA at ff_hot | met |
| cal_time | channel_750.cal_time_us | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 150 us | 122.554 us at ss_cold | met |
| standby_power | channel_750.standby_uw | tt | memcell extracted, rest schematic | <= 60 uW | 29.842 uW at tt | met |
| bias_stability | loops.bias_pm_deg | tt, ss_cold, ff_hot | memcell extracted, rest schematic | >= 45 deg | 81.43 deg at ff_hot | met |
| fine_stability | loops.fine_pm_deg | tt, ss_cold, ff_hot | memcell extracted, rest schematic | >= 45 deg | 87.4 deg at ss_cold | met |
| cascode_stability | loops.cascode_pm_deg | tt, ss_cold, ff_hot | memcell extracted, rest schematic | >= 45 deg | 72.62 deg at ff_hot | met |
| buffer_stability | loops.buffer_pm_deg | tt, ss_cold, ff_hot | memcell extracted, rest schematic | >= 45 deg | 80.2 deg at ff_hot | met |
| bias_startup | startup.settle_us | tt, ss_cold, ff_hot | schematic | <= 50 us | 0.373 us at ss_cold | met |
| model_agreement | channel_750.agreement_pp | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 0.1 pp | 0.02748 pp at ff_hot | met |
| model_every_code | model.worst_code_pct | tt, ss_cold, ff_hot | model | -0.25 to 0.25 % | -0.14449 % at ff_hot | stretch, not judged |
| model_spread | model.mismatch_750_pct | tt, 10 mismatch samples | model | -0.5 to 0.5 % | 0.2652956 % at tt, 3sigma of 10 samples | stretch, not judged |
| logic_bench | logic.failures | tt | RTL | <= 0 | 0 at tt | met |
| logic_reset | logic.reset_unknowns | tt | RTL | <= 0 | 0 at tt | met |
| flow_violations | flow.route_violations | tt | routed | <= 0 | 0 at tt | met |
| flow_setup_slow | flow.setup_slack_slow_ns | tt | routed | >= 0 ns | 1497.218 ns at tt | met |
| flow_hold_slow | flow.hold_slack_slow_ns | tt | routed | >= 0 ns | 0.9099 ns at tt | met |
| flow_setup_fast | flow.setup_slack_fast_ns | tt | routed | >= 0 ns | 1498.946 ns at tt | met |
| flow_hold_fast | flow.hold_slack_fast_ns | tt | routed | >= 0 ns | 0.2502 ns at tt | met |
| thin_stress_750 (own) | channel_750.thin_max_v | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 1.98 V | 2.0549 V at ff_hot | out of reach, three attempts recorded |
| thin_stress_100 (own) | channel_100.thin_max_v | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 1.98 V | 2.0549 V at ff_hot | out of reach, three attempts recorded |
| elec_left_750 (own) | channel_750.elec_left_nc | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.1 to 0.1 nC | -0.00023 nC at ss_cold | met |
| elec_left_100 (own) | channel_100.elec_left_nc | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.1 to 0.1 nC | -0.00023 nC at ss_cold | met |
| elec_left_dip (own) | vstim_dip.elec_left_nc | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.1 to 0.1 nC | -0.00148 nC at ss_cold | met |
| mismatch_100_kit_drive (own) | channel_100_kit_drive.mismatch_pct | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -1 to 1 % | -0.07709 % at ff_hot | met |
| powerup_charge_750 (own) | channel_750.elec_pu_charge_nc | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.1 to 0.1 nC | -0.00072 nC at ss_cold | met |
| powerup_charge_slow (own) | powerup.elec_pu_charge_nc | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.1 to 0.1 nC | -0.00069 nC at ss_cold | met |
| vstim_late_mismatch (own) | vstim_late.mismatch_pct | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.5 to 0.5 % | 0.08488 % at ss_cold | met |
| vstim_late_wait (own) | vstim_late.cal_after_vstim_us | tt, ss_cold, ff_hot | memcell extracted, rest schematic | >= 30 us | 42.553 us at tt | met |
| vstim_loss_imbalance (own) | vstim_loss.elec_away_added_nc | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 0.1 nC | -13.22453 nC at ss_cold | met |
| vstim_loss_end_imbalance (own) | vstim_loss_end.elec_away_added_nc | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 0.1 nC | -24.64593 nC at ss_cold | met |
| vstim_loss_end_no_lead_imbalance (own) | vstim_loss_end_no_lead.elec_away_added_nc | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 0.1 nC | -24.75832 nC at ss_cold | met |
| vstim_loss_thin_stress (own) | vstim_loss.thin_own_max_v | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 1.98 V | 2.005 V at ff_hot | out of reach, four attempts recorded |
| vstim_loss_end_thin_stress (own) | vstim_loss_end.thin_own_max_v | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 1.98 V | 2.005 V at ff_hot | out of reach, four attempts recorded |
| vstim_loss_end_no_lead_thin_stress (own) | vstim_loss_end_no_lead.thin_own_max_v | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 1.98 V | 2.005 V at ff_hot | out of reach, four attempts recorded |
| thin_own_stress_750 (own) | channel_750.thin_own_max_v | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 1.98 V | 2.005 V at ff_hot | out of reach, four attempts recorded |
| thin_own_stress_750_ss_high (own) | channel_750.thin_own_max_v | ss_cold, vdd 1.98, vstim 5.5 | memcell extracted, rest schematic | <= 1.98 V | 2.0014 V at ss_cold vdd=1.98 vstim=5.5 | out of reach, four attempts recorded |
| offset_plus_mismatch (own) | offset_plus.mismatch_pct | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.5 to 0.5 % | 0.0745 % at tt | met |
| offset_minus_mismatch (own) | offset_minus.mismatch_pct | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.5 to 0.5 % | -0.0063 % at ss_cold | met |
| model_codes (own) | model.worst_code_pct | tt, ss_cold, ff_hot | model | -0.25 to 0.25 % | -0.14449 % at ff_hot | met |
| offset_plus_agreement (own) | offset_plus.agreement_pp | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 0.1 pp | 0.02737 pp at ff_hot | met |
| offset_minus_agreement (own) | offset_minus.agreement_pp | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 0.1 pp | 0.02656 pp at ff_hot | met |
| vstim_dip_mismatch (own) | vstim_dip.mismatch_pct | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -0.5 to 0.5 % | 0.08362 % at ss_cold | met |
| width_match_750 (own) | channel_750.width_diff_ns | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -10 to 10 ns | 6.77 ns at ff_hot | met |
| width_match_100 (own) | channel_100.width_diff_ns | tt, ss_cold, ff_hot | memcell extracted, rest schematic | -10 to 10 ns | 5.76 ns at ff_hot | met |
| sink_compliance (own) | output_curve.sink_compliance_v | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 0.9 V | 0.349333 V at ff_hot | met |
| source_compliance (own) | output_curve.source_compliance_v | tt, ss_cold, ff_hot | memcell extracted, rest schematic | >= 3.6 V | 3.73733 V at ss_cold | met |
| regulation_margin (own) | loops.reg_margin_v | tt, ss_cold, ff_hot | memcell extracted, rest schematic | >= 0.2 V | 0.404651 V at ss_cold | met |
| coarse_stability (own) | loops.coarse_pm_deg | tt, ss_cold, ff_hot | memcell extracted, rest schematic | >= 45 deg | 58.61 deg at ss_cold | met |
| coarse_stability_lead_open (own) | loops.coarse_nolead_pm_deg | tt, ss_cold, ff_hot | memcell extracted, rest schematic | >= 20 deg | 32.61 deg at ss_cold | met |
| trim_dnl (own) | trim.trim_dnl_step | tt, ss_cold, ff_hot | schematic | <= 0.5 step | 0.00126799 step at ff_hot | met |
| trim_dnl_mismatch (own) | trim.trim_dnl_step | tt, 10 mismatch samples | schematic | <= 0.5 step | 0.162425 step at tt sample 10 | met |
| trim_monotonic (own) | trim.trim_monotonic | tt, ss_cold, ff_hot | schematic | >= 1 | 1 at tt | met |
| trim_monotonic_mismatch (own) | trim.trim_monotonic | tt, 10 mismatch samples | schematic | >= 1 | 1 at tt sample 1 | met |
| trim_top_c15 (own) | trim.trim_top_c15_step | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 step | 0.00717558 step at ff_hot | met |
| trim_top_c2 (own) | trim.trim_top_c2_step | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 step | 0.0100274 step at ss_cold | met |
| trim_top_c1 (own) | trim.trim_top_c1_step | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 step | 0.0125226 step at ss_cold | met |
| trim_zero_c15 (own) | trim.trim_zero_c15_step | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 step | 0.0138219 step at ff_hot | met |
| trim_zero_c2 (own) | trim.trim_zero_c2_step | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 step | 0.0110884 step at ff_hot | met |
| trim_zero_c1 (own) | trim.trim_zero_c1_step | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 step | 0.0113869 step at ff_hot | met |
| trim_bottom_c15 (own) | trim.trim_bottom_c15_step | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 step | 0.00346249 step at ss_cold | met |
| trim_bottom_c2 (own) | trim.trim_bottom_c2_step | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 step | 0.0254453 step at ff_hot | met |
| trim_bottom_c1 (own) | trim.trim_bottom_c1_step | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 step | 0.0213033 step at tt | met |
| trim_half (own) | trim.trim_half_step | tt, ss_cold, ff_hot | schematic | 0.4 to 0.6 step | 0.538955 step at ss_cold | met |
| droop_code1 (own) | memory.droop_pct | tt, ss_cold, ff_hot, temp 70, code 1 | memcell extracted, rest schematic | -0.2 to 0.2 % | 0.0218994 % at ff_hot code=1 temp=70 | met |
| fine_repeat (own) | memory.error_spread_pct | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 0.025 % | 0.00844345 % at ff_hot | met |
| fine_settle (own) | memory.fine_settle_us | tt, ss_cold, ff_hot | memcell extracted, rest schematic | <= 5 us | 2.15064 us at ff_hot | met |
| fine_settle_mismatch (own) | memory.fine_settle_us | tt, 10 mismatch samples | memcell extracted, rest schematic | <= 5 us | 2.3922 us at tt sample 8 | met |
| vstim_ok_trip (own) | vstim_ok.trip_up_v | tt, ss_cold, ff_hot | schematic | 3.9 to 4.45 V | 4.337448 V at ss_cold | met |
| vstim_ok_no_vref (own) | vstim_ok.ok_no_vref_v | tt, ss_cold, ff_hot | schematic | <= 0.2 V | 5.250221e-05 V at ff_hot | met |
| vstim_ok_vref_trip_low (own) | vstim_ok.vref_trip_min_v | tt, ss_cold, ff_hot | schematic | >= 0.5 V | 0.6653548 V at ff_hot | met |
| vstim_ok_vref_trip_high (own) | vstim_ok.vref_trip_max_v | tt, ss_cold, ff_hot | schematic | <= 0.9 V | 0.8207282 V at ss_cold | met |
| sequencer (own) | sequencer.failures | tt | RTL | <= 0 | 0 at tt | met |
| bias_standby (own) | bias_op.standby_ua | tt, ss_cold, ff_hot | schematic | <= 20 uA | 17.9753 uA at ff_hot | met |
| dac_dnl (own) | dac_codes.dnl_max_lsb | tt, ss_cold, ff_hot | schematic | <= 0.5 LSB | 0.111954 LSB at ss_cold | met |
| dac_monotonic (own) | dac_codes.monotonic | tt, ss_cold, ff_hot | schematic | >= 1 | 1 at tt | met |
| source_rout (own) | source_out.rout_c15_27_mohm | tt, ss_cold, ff_hot | schematic | >= 2 MOhm | 6.73687 MOhm at ss_cold | met |
| source_settle (own) | source_on.settle_c1_us | tt, ss_cold, ff_hot | schematic | <= 5 us | 4.83 us at ss_cold | met |
| source_ratio_c1 (own) | source_out.src_ratio_c1_pct | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 % | 0.182823 % at tt | met |
| source_ratio_c2 (own) | source_out.src_ratio_c2_pct | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 % | 0.173655 % at tt | met |
| source_ratio_c15 (own) | source_out.src_ratio_c15_pct | tt, ss_cold, ff_hot | schematic | -0.25 to 0.25 % | 0.0444278 % at ff_hot | met |
| comparator_decides (own) | comparator_res.cmp_ok | tt, ss_cold, ff_hot | schematic | >= 1 | 1 at tt | met |
| comparator_resolves (own) | comparator_trial.cmp_res_na | tt, ss_cold, ff_hot | schematic | <= 31.25 nA | 5 nA at tt | met |
| comparator_resolves_mismatch (own) | comparator_trial.cmp_res_na | tt, 10 mismatch samples | schematic | <= 31.25 nA | 14 nA at tt sample 4 | met |
| make_before_break_cathodic (own) | outsw_timing.mbb_sk_ns | tt, ss_cold, ff_hot | schematic | >= 1 ns | 4.927 ns at ff_hot | met |
| make_before_break_anodic (own) | outsw_timing.mbb_sa_ns | tt, ss_cold, ff_hot | schematic | >= 1 ns | 4.1596 ns at ff_hot | met |
| lshift_power_up (own) | lshift_timing.out1_pu | tt, ss_cold, ff_hot | schematic | <= 0.2 V | 0.04356561 V at ss_cold | met |
| rail25_high (own) | rail25_dc.v25_max | tt, ss_cold, ff_hot | schematic | <= 2.8 V | 2.605346 V at ss_cold | met |
| rail25_low (own) | rail25_dc.v25_min | tt, ss_cold, ff_hot | schematic | >= 2.2 V | 2.377 V at ff_hot | met |
| lshift_power_up_rail (own) | lshift_timing.out2_pu | tt, ss_cold, ff_hot | schematic | <= 0.2 V | 0.001170825 V at ss_cold | met |
| lshift_thin_stress (own) | lshift_timing.thin_max_v | tt, ss_cold, ff_hot | schematic | <= 1.98 V | 1.985431 V at ff_hot | out of reach, three attempts recorded |
| logic_edge_stress (own) | logic_edges.thin_max_v | tt, ss_cold, ff_hot, vdd 1.98 | schematic | <= 1.98 V | 1.995151 V at tt vdd=1.98 | out of reach, four attempts recorded |
| model_750 (own) | model_noise.mismatch_c15_pct | tt, ss_cold, ff_hot | model | -0.25 to 0.25 % | 0.09274 % at ff_hot | met |
| model_closure (own) | model.closure_pp | tt, ss_cold, ff_hot | model | -0.1 to 0.1 pp | -0.0576 pp at ff_hot | met |
| model_coarse_closure (own) | model.coarse_closure_c15_pp | tt, ss_cold, ff_hot | model | -0.1 to 0.1 pp | 0.01886 pp at ss_cold | met |
| model_blocked (own) | model.blocked_codes | tt, ss_cold, ff_hot | model | <= 0 | 0 at tt | met |
| noise_750 (own) | model_noise.noise_3sigma_c15_pct | tt, ss_cold, ff_hot | model | <= 0.03 % | 0.02793 % at ss_cold | met |
| noise_100 (own) | model_noise.noise_3sigma_c2_pct | tt, ss_cold, ff_hot | model | <= 0.03 % | 0.06396 % at ss_cold | out of reach, three attempts recorded |

The drawn memory core passes its own sign-off (`signoff run signoff/memcell.toml
--release`, SIGNOFF PASS): no DRC error in the kit's KLayout deck or in Magic's rules, an
LVS match, 5787 um2 (89.1 by 64.9 um) and 453 fF of extracted wiring capacitance, and a
held-current step of -0.30% to -0.51% over the corners (row hold_step, limit 1%). That
bench opens a single thin switch on the core's gate with D held by a source, so its step
is not the channel's: the channel's coarse switch, its dummy and the fine loop are
schematic leaves outside the core, and the memory bench puts their step on GC under
10 uV.

![Layout of the memory core](doc/memcell_layout.png)

Only what `signoff` signs off counts: see the next section. The channel itself at
typical (`make channel`) gives the waveform below.

![ELEC current and node X, channel_750 at tt, memcell extracted](doc/channel_750_tt.png)

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design
machines (`signoff help`). It runs the benches at the corners, holds every figure to
its limit and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, with its
reason; CI prints that list. CI runs `signoff run --release`, under which an open row
may only stand if it is measured, listed there and carries the records of three attempts
(`out_of_reach`), which here are the files in `doc/attempts/`. The channel's release run
therefore ends in `SIGNOFF OPEN`, not `SIGNOFF PASS`: it is not signed off while those
rows stand. The drawn core's run ends in `SIGNOFF PASS`. The locked limits are an exact
copy in `signoff/channel.limits.toml`, which `signoff/channel.toml` includes.

## Commands

Run the channel at typical and print its figures (power-up, the trim search on the
comparator, one interval), then plot one interval into `doc/channel_750_tt.png`:

    make channel

Run the tests, which is what CI runs: build everything from source, the project's own
tests, then `signoff run --release` on every configuration in `signoff/` (`make
release`), with the wall time of each bench, then print the pending list:

    make check

Both commands install the Python packages they need (`requirements.txt`). The machine
must have ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the stock
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT` and
`signoff`. `make flow` takes the sequencer through the flow into `build/flow`
(`doc/flow.rst`), and `make datasheet` rebuilds the datasheet's plots and table.

## Using the channel

The datasheet (`doc/datasheet.rst`) gives the ports, operating conditions, the timing of
an interval and of calibration, the electrical characteristics of the release sign-off run and the
typical curves. `make datasheet` rebuilds its plots and its table of characteristics
from the last `make signoff` run.

The return bias VRET must never be more than 0.3 V above VSTIM, at power-up, in
operation and when VSTIM collapses, so a VRET source with decoupling must discharge as
fast as VSTIM falls. The
anodic switch is a PMOS whose n-well sits on VSTIM, so with VRET held at 2.7 V and VSTIM
below about 2 V its drain junction conducts from the electrode into VSTIM: the first
channel benches drew 1.5 nC from the electrode (-1.7 mA peak) during a 5 us VSTIM ramp,
and a 1 ms ramp or a VSTIM loss would move 0.1 to 0.2 uC. We chose a supply rule over a
circuit fix because the stimulator's return bias is generated from VSTIM on the same
chip, so it follows VSTIM by construction, and a well switch for the anodic device would
also need a gate drive that works without VSTIM. The channel benches ramp VRET with
VSTIM and print the net electrode charge and peak current from the first supply edge to
the reset release (rows powerup_charge_750 and powerup_charge_slow, the second with a
1 ms VSTIM ramp): -0.0006 to -0.0007 nC at every corner. What remains is a spike of 13
to 125 uA for a few nanoseconds while VDD comes up, as the switch gates settle, which
carries well under 1 pC.

## How it works

The datasheet describes an interval and a calibration tick by tick. The search runs on
chip in `rtl/stim_ctrl.sv`: five trials of two ticks, each with a half step added so that
the search rounds, decisions taken half a tick after each strobe while X is held at VRET,
and CAL_FAULT when the search ends on an end code.

Departures from the plan, each with its reason:

- The fine storage switches are pairs of nfet_g5v0d10v5 gated from the 2.5 V rail,
  still with a unity-gain buffer on each middle node. The fine OTA outputs and the fine
  pair gates sit at 0.9 to 1.3 V, which an nfet_01v8 gated from a 1.62 V core passes
  only with 70 MOhm at ss and 0 C. The coarse switch keeps an nfet_01v8 on the stored
  gate, with a half-size dummy and in an isolated p-well on MC, behind a thick outer
  switch on COARSEI that opens after it. The step on the stored gate fell from 0.31 mV
  to under 10 uV (memory bench, three corners, memory core extracted).
- The memory cascode sits in an isolated p-well with its body on D, so its gate needs no
  stage on VSTIM.
- The memory is split into the drawn core `memcell` (M_c, C_c, the fine pair with its
  degeneration resistor and PMOS mirror, C_f1 and C_f2) and schematic leaves for the
  bias, regulation amplifier, cascode, switches, OTA and buffers, which `sink` places.
- The coarse loop (M_c diode-connected through the coarse switch and the cascode) had
  16 degrees of phase margin at ss_cold. A 2 pF MIM capacitor now bridges the inner
  coarse switch through its own switch on a new sequencer output, LEAD, which opens half
  a tick before COARSE, so that the leakage buffer's offset never reaches the stored
  gate voltage.
- Every trim reference is built from the same units as the steps, and an OTA holds the
  NMOS reference drain at the level of D, which it samples while the trim is off. The
  step is then 1/400 of the programmed current and TRIM = 0 lands within 0.02 step.
- The source's mirror devices are long and its cascodes wide and in wells of their
  own, so the mirror stays out of triode at code 1 and the output is ten times IDAC
  within 0.2% at every code.
- The bias OTA takes its own bias from VREF through a long NMOS, so the bias loop has no
  zero-current state and needs no separate start-up circuit; the startup bench shows it
  settling at every corner.
- The sequencer uses both clock edges: LEAD falls at 2.5, FINE at 4.5, each strobe runs
  from 7 to 7.5 of its trial and the X reset from 7.5 to 8, so that a strobe and a reset
  never share an edge. CAL_DONE rises at tick 16.
- vstim_ok compares a res_high_po divider of VSTIM with VREF instead of a plain inverter,
  so its trip point no longer follows VDD (second review of the plan, case 3), and it
  also holds OK low while VREF is absent, with a long nfet on VREF against a weak pull-up.
- The clamped 2.5 V rail is a block of its own, rail25.
- A block the plan does not have, park, gates ON with vstim_ok directly and clamps ELEC
  to VRET from VDD while vstim_ok is low. Without it a VSTIM loss at the end of a
  cathodic phase pulled ELEC and the parked memory below ground and put up to 2.42 V
  across thin devices (failure note "Thin devices past 1.98 V through a VSTIM loss").
- The TRIM pins are gone: the trim comes from the on-chip search only.
- A pulse cut short by a VSTIM loss or dip keeps its electrode shorted for a whole
  interval (200 ticks) after vstim_ok returns, before the channel calibrates or pulses
  again. With the plan's 20-tick ramp wait alone, about 6 nC of the cut pulse was still
  on the electrode when the next interval started (vstim_dip at tt, memory core
  extracted, in the design review of the drawn core).

The design review of the plan and its cases, with the run that covers each, is in
`doc/design_review.rst`; every design failure met on the way has a short note in
`doc/failures/`.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block; sink.sp, channel_core.sp and channel.sp above them |
| layout/ | the gdstk script of the drawn memory core (`make layout`) and its plot |
| rtl/stim_ctrl.sv | the sequencer and the trim search |
| benches/ | ngspice decks, the channel bench (channel.py), the logic, flow and model benches and the measurements (measure.py) |
| model/ | the Python model of the channel's mismatch, fitted from block decks that it runs (`doc/model.rst`) |
| flow/ | the script, settings and constraints of the stock OpenROAD flow of the sequencer |
| gmid/ | gm/ID sweeps and look-up |
| signoff/ | channel.toml, the locked channel.limits.toml, memcell.toml (the drawn core) and the pending list |
| crossings/ | the crossing runs outside CI (`make crossings`), recorded in doc/crossings.rst |
| tests/ | the project's own tests and the Icarus testbenches (rtl/); cases/ holds inputs written here |
| doc/ | datasheet, design review, failure notes, model and flow notes, plots |
