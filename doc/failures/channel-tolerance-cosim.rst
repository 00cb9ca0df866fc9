Channel bench: a tighter tolerance made the sequencer count extra ticks
=======================================================================

A review of the trial timing found that at ngspice's default tolerances a trial that
slams X to 0 V moves the held sink current by about 0.9 uA (0.12% at 750 uA, one half
step of the trim) in a stand-alone trial deck, against 5 nA at reltol = 1e-5 with gear.
The channel bench was therefore run at reltol = 1e-4, once with gear and once with
trapezoidal integration and KLU, at tt.

Both runs broke the sequencer. With trapezoidal integration calibration started at
32.5 us instead of 52.5 us and its coarse phase lasted two clock periods instead of
three; with gear one trial strobe went missing and the rest came a tick late. The
buffered clock into the logic was clean in both runs, so the logic must have counted
clock edges that were not there. The likely cause, not confirmed, is the co-simulation:
when ngspice rejects a time step just after a logic input has changed, the input event
is evaluated again, and Icarus, which cannot step back, may take the same edge twice.
Tighter tolerances reject more steps near the clock edges. The gear run also took 350 s
of CPU against the 300 s budget.

The channel bench stays at the default tolerances, where the strobe times and the phase
widths that it checks on every run come out as planned at every corner. The accuracy
loss of a slammed trial stays open in signoff/pending until the co-simulation can run
at a tighter tolerance. Seen in the channel_750 deck at tt, run outside signoff.
