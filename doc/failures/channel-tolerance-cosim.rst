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

Later, a copy of the channel_750 run at tt (extracted memory core) was made with the
logic replaced by PWL sources that replay the recorded logic outputs and trim pins
through the same kit buffers. At the bench's effective settings (reltol 1e-3 with
trtol 1, which ngspice sets whenever XSPICE devices are present) and at reltol 1e-5 with
gear, X minus VRET at the five strobes was:

========  ========  ==========  ==========  ==========  ==========  ===========
Run       Trial 1   Trial 2     Trial 3     Trial 4     Trial 5     Mismatch
========  ========  ==========  ==========  ==========  ==========  ===========
Bench     +665 mV   -2479 mV    -2455 mV    -1311 mV    -201 mV     -0.0833%
Tight     +665 mV   -2478 mV    -2454 mV    -1271 mV    -149 mV     -0.0832%
========  ========  ==========  ==========  ==========  ==========  ===========

Every decision is the same, the closest trial is 150 mV from VRET against a difference of
52 mV between the two runs, and the pulse figure agrees to 0.0001 percentage points. A
trial that lands within the numerical difference of the threshold has a residual near
half a step either way, and the rounding search then keeps either neighbour, so such a
flip cannot move the mismatch by more than the half step that the search already allows.
The pending row on the channel's tolerance is therefore dropped.

The co-simulation's weakness showed again after a small circuit change (capacitors on the
leakage buffers' tails): in channel_100 at tt the sequencer went from tick 3 to tick 5
of calibration in one clock period, with a clean clock at the logic's input bridge, so
every strobe came a tick early and the bench stopped. The logic's outputs had changed
1 ns after each clock edge, right where the analog switching makes ngspice reject and
redo steps. With the d_cosim output delay set to 50 ns, the switching starts well after
the clock edge has been taken, and the run keeps its plan. The channel bench also finds
calibration tick 0 from the first COARSE edge instead of assuming it, because vstim_ok
settles with VDD and can move the start by one tick either way.

The 50 ns delay did not remove the cause. A clock sample between the input bridge's two
thresholds reached the logic as an unknown and stepped it twice, and the bridge now has
one threshold (failure note "Channel view: a clock sample between the bridge thresholds
counted as two edges").
