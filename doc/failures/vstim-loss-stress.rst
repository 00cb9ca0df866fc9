Thin devices past 1.98 V through a VSTIM loss
=============================================

With VSTIM lost at the end of a cathodic phase (tick 24) and VDD still present, the
electrode keeps the charge of the phase, about 0.75 V below VRET. VRET falls with VSTIM,
so ELEC went down to -0.43 V (tt) and -0.61 V with VRET falling together with VSTIM. The
thick switches on ELEC and X, their gates now at ground, conducted enough to drag the
parked memory with them: X, the OTA input XS, the memory drain D and the coarse gate
went below ground, and VDD less those nodes reached 2.22 V (tt) and 2.42 V (ff_hot) on
thin devices (fine OTA input xsink.xota.xm1, then D and GC). The sequencer also parks
the channel only after its two-flop synchroniser, up to two ticks after vstim_ok falls,
and in that time the DAC drew its current from an IDAC node that the source no longer
fed, pulling it and the DAC's thin nodes to -0.09 V.

The fix is a new block, park. A thick NMOS clamp gated from VDD by the inverse of OK
shorts ELEC to VRET while VSTIM or VREF is missing, but only once ELEC and VRET are below
VDD less a thick threshold (about 1 V): its gate has no more than VDD. That is enough
here, because ELEC can only go below ground once VRET has fallen that far, and nothing
else relies on the clamp for shorting. ON is also gated by OK directly, so the bias,
DAC, memory and comparator turn off as soon as vstim_ok falls. The sequencer's
synchroniser of vstim_ok is now cleared at once by a low OK and released through its two
flops, so even a dip of VSTIM shorter than a tick, which turns the sink off through the
ON gate, parks the sequencer and forces a new calibration (channel run vstim_dip). A weak pull-up
also holds XS at VDD while the channel is parked. The first version drove the clamp gate
and ON from thin inverters. The clamp's overlap capacitance then coupled every ELEC edge
onto its gate, 0.09 V below ground, and the faster ON edges made the bias's own ON
inverter ring below ground, both in normal operation at ff_hot. The clamp gate is now
driven by thick devices only, and the ON driver is a small inverter with slow edges.

In the loss runs at ff_hot (vstim_loss_end and vstim_loss_end_no_lead) the worst thin
voltage over our own devices is now 2.020 V, the same as in channel_750 at ff_hot, where
it comes from logic edges (see the note on thin devices at ff_hot).
