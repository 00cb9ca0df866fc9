Sequencer layout flow
=====================

The sequencer and its trim search (`stim_ctrl`) are the only logic in the channel. We
take them from RTL to a routed and filled layout on sky130_fd_sc_hd with the stock
OpenROAD-flow-scripts, driven by one short script, and then time the routed layout at the
slow and fast corners of the kit's cells. `make flow` runs it into build/flow. The
signoff bench `flow` runs it into its own folder and prints the figures that the flow
rows of the specification hold.

Running the flow
----------------

`flow/run.sh FOLDER` (or `$SIGNOFF_DIR` when no folder is given) reads rtl/stim_ctrl.sv
as it is at that moment and runs the flow's `finish` target with flow/config.mk and the
constraints in flow/stim_ctrl.sdc. Every result goes into FOLDER, and the script clears
the design's folders there before it starts, so an old result never survives a changed
setting. The repository holds only the settings, the SDC and the timing script
flow/slack.tcl. The flow's `make lvs` is not used because it fails as installed.

After the flow, the script opens the final database once for each corner, each in a
session of its own:

#. It reads 6_final.odb, that corner's Liberty file and the SDC, and propagates the clock.
#. It sets the 5% derate again (early 0.95, late 1.05, on cell and net delays), so that
   the judged figures carry it whatever the SDC says.
#. It extracts the routed wires with the kit's OpenRCX rules, the maximum set at the slow
   corner and the minimum set at the fast one, and reads the result back.
#. It stops if a driver with loads has no parasitics or if check_setup finds anything,
   and otherwise prints the worst paths and the worst setup and hold slack.

The logs land in FOLDER/timing/slow.log and fast.log, next to the flow's own logs/,
reports/ and results/. A normal run takes a little over a minute on two cores.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - The RTL uses SystemVerilog types and functions. Yosys has read_slang built in.
   * - CORNERS
     - slow fast
     - The stock flow repairs one corner unless it is given both.
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60
     - The slow corner that sign-off uses for sky130hd.
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95
     - The fast corner that sign-off uses for sky130hd. Note that it is characterised at
       1.95 V, while the core supply may reach 1.98 V. The kit ships no faster library,
       so hold in the top 30 mV of the supply range is not timed.
   * - CORE_UTILIZATION
     - 40%
     - A small block with room for hold buffers and easy routing.
   * - HOLD_SLACK_MARGIN
     - 0.2 ns
     - Room between the flow's own parasitics and the extraction that judges hold. With
       0.1 ns, an earlier run left the removal check of the synchronised reset at 0.097 ns.
   * - ABC_CLOCK_PERIOD_IN_PS
     - 5000000
     - The stock Makefile cannot read the period from our SDC (see the failure note on
       synthesis without a clock period).
   * - OR_SEED
     - 1
     - The flow's only seed, fixed so that runs repeat.
   * - NUM_CORES
     - 2
     - The machine is shared.
   * - TMPDIR
     - /tmp
     - Yosys's abc hangs where TMPDIR is long.

Synthesis maps to the typical library, as the platform does. Placement, clock tree and
routing repairs then work against both corners.

Constraints
-----------

The SDC names only the clock port. Every other input and output is picked up with
`all_inputs -no_clocks` and `all_outputs`, so the constraints follow the port list as the
RTL changes.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clk
     - 5000 ns (200 kHz), uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - Input drive
     - sky130_fd_sc_hd__buf_2 on every input, as in the channel
   * - Output load
     - 10 fF on every output
   * - Input delay
     - 1000 ns maximum, 5 ns minimum, from the rising edge
   * - Output delay
     - 1000 ns maximum, 0 minimum, to the rising edge
   * - Derate
     - 0.95 early and 1.05 late, cell and net delays

The inputs come from pads and from the analog core through kit buffers. cmp is the
comparator's decision on a strobe that the block launches at a rising edge, and the
search samples it at the following falling edge. The other inputs are asynchronous and go
into two-flop synchronisers, where a timing miss costs a tick at most. vstim_ok also
clears the first two flops of its synchroniser directly, at any moment, so the flow's
recovery and removal checks on that clear are met only against the assumed input delay
and say nothing. The RTL keeps the clear out of the sequencer with a third flop that has
no clear, so the sequencer only ever sees a clocked level. No check in the flow bench
looks for paths that run through a clear. A fifth of the
period covers the pads, the analog core and the slowest decision of the comparator. The
5 ns minimum is shorter than the strobe's own path out to the comparator and back as cmp.
The outputs drive kit buffers into level shifters and the comparator, and none of those
take a clock. The port delays count from the clock at the port, not from the mean arrival
at the registers as sign-off's block timing does. With microsecond budgets the clock
tree's latency of well under a nanosecond makes no difference.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - route_violations
     - Violations left by the detailed router. The last count in the route log must
       match the number of markers in its report.
   * - setup_slack_slow_ns, setup_slack_fast_ns
     - Worst setup or recovery slack at that corner, the smallest path slack of the
       timing log, which must agree with the log's own worst-slack line
   * - hold_slack_slow_ns, hold_slack_fast_ns
     - Worst hold or removal slack at that corner, read in the same way
   * - cell_count
     - Cells of the logic, without fill, tap, endcap and antenna cells
   * - core_area_um2
     - Core area of the floorplan

The bench stops with an error, and prints no figure, when the flow fails, takes more than
20 minutes, or leaves a report missing or unreadable.

Results
-------

The figures below come from the flow bench in the CI run of the final RTL, which has the
on-chip trim search and the three-flop synchroniser of vstim_ok. The same figures came
out of two CI runs in a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - at most 0
   * - setup_slack_slow_ns
     - 1497.1638
     - at least 0
   * - hold_slack_slow_ns
     - 0.7355
     - at least 0
   * - setup_slack_fast_ns
     - 1498.9312
     - at least 0
   * - hold_slack_fast_ns
     - 0.2353
     - at least 0
   * - cell_count
     - 326
     -
   * - core_area_um2
     - 6756.5
     -

The breakdown below was read from an earlier run of the flow bench, on the RTL before
the vstim_ok synchroniser changed (312 cells, core 6831.6 um2), and was not repeated. Its
die was 86.3 um square, with the cells covering 51% of the core. The 312 cells were 56
flip-flops, 180 gates, 18 inverters, 49 buffers added by timing repair and 9 clock tree
cells. The worst setup path at both corners ran from the search register, which is
clocked on the falling edge, to the trim4 output, so its slack is half a period less the
1000 ns output budget and a few ns of logic. The worst hold path at the fast corner was
the feedback of vstim_seen onto itself, and at the slow corner the removal check of the
synchronised reset at a tick counter register.

Limits of the check
-------------------

The flow's router is the only layout check in the bench, because the logic has no
sign-off configuration of its own that would run DRC and LVS. The kit's tie cell
(conb_1) is known to break rule npc.2 next to some cells. A one-off run of the kit's
KLayout deck (front and back end) on the GDS of that earlier run found no violation, but
nothing repeats that check when the RTL changes.
