dalstimbalance stimulator channel
=================================

dalstimbalance drives one stimulation electrode with cathodic-first biphasic current
pulses of 50 to 750 uA in 50 uA steps. The anodic phase comes from a cascoded PMOS
mirror of a 4-bit DAC. The cathodic phase is not a second mirror: a dual-loop current
memory samples the anodic source just before every cathodic phase and plays the sampled
current back into the electrode, so the two phases carry the same charge without any
matching by size. A 5-bit signed trim, found on chip by a successive-approximation search
on a comparator, removes what the memory leaves, and shorting the electrode to its return
clears the remainder before the next interval. The channel is built on SKY130 for an
implantable deep-brain or spinal-cord stimulation chip.

Every figure in this datasheet comes from the release sign-off run of the channel
(`signoff run signoff/channel.toml --release`) unless the text says otherwise, at the
three corners of the specification (tt at 27 C, ss_cold at 0 C with low supplies and
high passives, ff_hot at 70 C with high supplies and low passives). The
memory core is simulated from its drawn and extracted layout, every other block from its
transistor schematic with estimated wire loads, and the sequencer from its RTL in Icarus
through ngspice's d_cosim.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 18 58

   * - Port
     - Dir
     - Range
     - Notes
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - core: logic, memory, comparator latch, bias
   * - VSTIM
     - supply
     - 4.5 to 5.5 V
     - stimulation rail: source, output switches, level shifters, comparator preamplifier
   * - VREF
     - in
     - 1.000 V
     - reference for the bias and vstim_ok, seen through 1 kOhm on the bench
   * - VRET
     - inout
     - 2.7 V
     - return electrode bias; at most 0.3 V above VSTIM at every instant
   * - ELEC
     - inout
     - 0.9 to 3.6 V
     - working electrode (bench load 1 kOhm in series with 100 nF to VRET)
   * - CLK
     - in
     - 200 kHz
     - one tick is 5 us, an interval 200 ticks (1 ms)
   * - RST_N
     - in
     - VDD logic
     - asynchronous reset, active low
   * - EN
     - in
     - VDD logic
     - stimulation enable, taken between intervals
   * - CODE[3:0]
     - in
     - 0 to 15
     - amplitude in 50 uA steps, taken between intervals; 0 holds the channel idle
   * - CAL_DONE
     - out
     - VDD logic
     - high once the trim search of the present code has finished, with or without a fault
   * - CAL_FAULT
     - out
     - VDD logic
     - high when the search ended on TRIM -16 or +15; no pulse runs while it is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Core supply VDD
     - 1.62 to 1.98 V
   * - Stimulation rail VSTIM
     - 4.5 to 5.5 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 200 kHz
   * - Electrode voltage ELEC
     - 0.9 to 3.6 V, the swing of code 15 at 890 uA, its largest current over the
       res_high_po spread (slow devices, low resistors, 0 C)

Three supply rules must be kept by the chip around the channel:

- RST_N stays low until VSTIM has reached 4.5 V and VREF is up. After the release the
  sequencer waits 6 ticks for the bias to settle.
- VRET is never more than 0.3 V above VSTIM, at power-up, in operation and when VSTIM
  collapses. The anodic switch is a PMOS whose n-well sits on VSTIM, so a VRET held up
  while VSTIM is low would forward-bias its drain junction and draw charge from the
  electrode.
- After a VSTIM loss, VSTIM must rise from the vstim_ok trip (4.2 V falling, 4.33 V
  rising) to 4.5 V within 100 us, because the sequencer recalibrates 20 ticks after
  vstim_ok returns (200 ticks after a loss inside an interval, see below).

vstim_ok also holds the sequencer idle while VREF is missing (its trip is in the table
below), so a missing reference parks the channel instead of calibrating a zero current.
While vstim_ok is low, the park block turns the bias, DAC, memory and comparator off at
once, without waiting for the sequencer's synchroniser, and a clamp powered from VDD
shorts ELEC to VRET once both are below about 1 V (VDD less a thick threshold). The
electrode then discharges into its return instead of being pulled below ground by a
falling VRET. With VRET still near 2.7 V the clamp does not conduct.

A loss of VSTIM inside an interval, however short, cuts its pulse and can leave the
charge of a whole cathodic phase on the electrode (75 nC at code 15). The sequencer then
keeps the channel parked, with SS shorting ELEC to VRET, for a whole interval (200 ticks)
after vstim_ok returns, and only then calibrates again. A second loss during that time
starts the 200 ticks again. A loss outside an interval keeps the 20-tick wait.

A reset clears the sequencer's record of a cut pulse. If the chip answers a VSTIM loss
with a reset, RST_N must therefore stay low until 200 ticks (1 ms) after VSTIM is back;
the channel is parked with SS closed throughout the reset. Released a tick after vstim_ok
returns, the next pulse would start after 25.5 ticks of shorting, with 13 nC of a cut
750 uA pulse still on the electrode (vstim_dip at tt, decay of the cut pulse's charge).

Operation
---------

An interval runs as follows, in ticks from its start:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Tick
     - What happens
   * - 0
     - DAC, source and memory on. SX joins the source output Y to the memory node X, and
       the coarse memory device is diode-connected through the cascode.
   * - 2.5
     - LEAD opens the coarse loop's lead capacitor, half a tick before the coarse hold.
   * - 3
     - Coarse hold. The fine loop corrects the residual at X.
   * - 4.5
     - Fine hold.
   * - 5
     - Trim on. SK closes, then SX opens and SD closes: the cathodic phase starts.
   * - 25
     - SK opens (interphase gap).
   * - 29
     - SA closes, then SD opens: the anodic phase starts.
   * - 49
     - SA opens. SS shorts ELEC to VRET until the interval ends, and everything but the
       bias and the logic is off.

CODE and EN are taken only between intervals, so a started interval always finishes.
A new code is calibrated before the next interval. A code change during a search parks
the channel for one tick with ON low and then restarts the search at the new code, so
the DAC never changes its code while its bias lines are held.

Calibration
-----------

Calibration runs after reset release, on every new code and after VSTIM returns, at the
programmed code. It repeats ticks 0 to 4.5 of an interval and then runs five trials of
two ticks each:

#. At tick 5 the trim is switched on at its trial value, with a further half step
   sourced into the memory drain so that the search rounds instead of truncating.
#. SR holds X at VRET for half a tick, then X integrates the difference of the source
   and the sink for one tick.
#. The comparator is strobed at the end of that tick (ticks 7, 9, 11, 13 and 15). Half
   a tick later the logic keeps or clears the trial bit and sets the next one, while SR
   holds X at VRET again, so the trim never changes during an integration.
#. CAL_DONE rises at tick 16. If the search ended on an end code, CAL_FAULT rises with
   it, and no pulse runs until a new calibration clears it.

The trim is offset binary: a fixed 16-step PMOS pedestal into the memory drain and
TRIM + 16 NMOS steps out of it, one step being 1/400 of the programmed current. It
covers an untrimmed sink error from -3.75% to +4% of the programmed current. After reset
release, vstim_ok takes three clock edges through its synchroniser, the sequencer one
more to leave its wait, then 6 ticks of settling and 16 of search, so CAL_DONE rises
about 122.5 us after the release (the calibration time in the table below).

.. image:: datasheet/calibration.png

The figure shows the search at code 15 at tt. X starts each trial at VRET (0 mV on the
plot) and moves up while the sink, with its trial trim less the half step, draws less
than the source. Each decision shows as a step of TRIM half a tick after its strobe.

Electrical characteristics
--------------------------

The table gives each figure at the three corners of that sign-off run. The model
rows come from the Python model at the same corner (see the model's own note), everything
else from transistors. The table and the plots below are written from that run by
`doc/datasheet_table.py` and `doc/datasheet_plots.py` (`make datasheet`), and the droop
against temperature from four runs of the memory bench at tt that the same target makes.

.. include:: datasheet_values.rst

Typical curves
--------------

One interval at code 15 at tt: the electrode current and the memory node X.

.. image:: datasheet/interval.png

Charge mismatch after calibration against code. The lines are the model at each corner,
the points the transistor runs at codes 15 and 2.

.. image:: datasheet/mismatch_code.png

Held-current droop over a 120 us hold against temperature, code 15, tt.

.. image:: datasheet/droop_temperature.png

Source and sink current against the electrode voltage, each against its value at 2.7 V,
code 15. The sink is held by the memory while ELEC is swept, the source is a DC mirror.

.. image:: datasheet/output_current.png

Layout
------

The memory core is the one drawn block: the coarse memory device with its hold
capacitor, the fine pair with its mirror and the fine storage capacitors, in
common-centroid order. It passes the kit's DRC and LVS, and every channel figure above
is simulated with its extracted capacitance. The sequencer is placed and routed by the
stock OpenROAD flow on sky130_fd_sc_hd.

.. image:: memcell_layout.png

Limitations
-----------

The figures that the channel does not meet stand in the pending list of the sign-off
configuration, which CI prints, each with its reason and the records of its attempts.
They are all rows of our own, and the release run lets them stand as out of reach:

- Thin-oxide stress at VDD 1.98 V. That is exactly the limit of a thin device, so any
  kick past a rail fails. The kit's sky130_fd_sc_hd__buf_2 buffers between the logic and
  the analog blocks overshoot their rail for under a nanosecond on every logic edge
  (2.055 V at ff_hot, at the CLK input buffer). Our own devices stay within a few mV of
  the rails, with the fine OTA outputs worst: 2.005 V at ff_hot and 2.001 V at ss, 0 C,
  VDD 1.98 V and VSTIM 5.5 V. The DAC's hold control reaches 1.995 V in the bench that
  switches the enable chain and the code through kit buffers. At VDD 1.8 V (tt) and
  1.62 V (ss_cold) every thin device stays inside 1.98 V, through power-up, a VSTIM loss
  and a VSTIM dip included.
- Held-current noise at code 2. The model's estimate from .noise of the memory while it
  samples is 0.024% to 0.028% of the current at code 15 (three sigma), inside the 0.03%
  that the plan gives it, and 0.058% to 0.064% at code 2, where the memory device M_c
  and the source's reference device alone give 0.041% (per-device split of the noise
  deck at tt). Calibration freezes one sample of it into the trim until the next
  calibration. The transistor runs cannot show it, because ngspice's devices are silent
  in transient.

After a short dip of VSTIM below the vstim_ok trip inside an interval, the channel parks,
shorts the cut pulse for a whole interval and calibrates again. The first interval after
that starts with -0.0015 to -0.0012 nC on the electrode and gives +0.065% to +0.084%,
as an ordinary interval does (+0.065% to +0.085%, channel_750).
