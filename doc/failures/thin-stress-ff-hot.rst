Thin devices past 1.98 V at the top of the core supply
======================================================

With VDD at 1.98 V a thin node may not leave the rails by any amount, since every thin
NMOS has its bulk at ground and every thin PMOS at VDD. That holds at ff_hot and at the
crossing of ss devices, 0 C, VDD 1.98 V and VSTIM 5.5 V, which is inside the
specification's ranges. The channel benches print the largest voltage over every thin
device (thin_max_v) and over our own devices on nets that no kit buffer drives
(thin_own_max_v). All figures below are from channel_750 with the memory core extracted
and the other blocks schematic.

Buffer tails
------------

The first cause was ours. When ON falls at tick 49, the memory's bias lines turn off and
the gate charge of each leakage buffer's long tail device lands on its tail node, which
then floats. The PMOS tail, with about 30 fF on it, rose 0.18 V above VDD and put 2.089 V
across the input device of the fine buffer (xsink.xbuf2.xm6, drain to source) at ff_hot.
Small switches that tied the tails to the rails while ON was low removed the overshoot
but turned the input pairs fully on against their loads, and standby power rose from
29 uW to 313 uW (tt), so they were taken out. A 0.2 pF MIM capacitor on each tail now
keeps the kick under 25 mV. The fine loop settles in 3.4 to 3.8 us instead of 1.8 us, of
the 7.5 us that it has (memory bench, tt, ten samples).

The kit buffer
--------------

The kit's sky130_fd_sc_hd__buf_2 overshoots the rail on every edge, for well under a
nanosecond, by 5 mV with 50 fF of load (lshift_timing) and by up to 90 mV where it drives
the logic's input bridge (channel, input buffers of the TRIM pins and of CLK: 2.069 V and
2.055 V from output to internal node across the output NMOS). Three attempts were made
on it, each in channel_750 at ff_hot:

1. An estimated wire and pin load of 20 fF on every net from an input buffer to the
   logic. The overshoot stayed (2.081 V, now at the TRIM0 buffer), and the co-simulated
   sequencer stopped strobing, so the change was taken back.
2. The smaller sky130_fd_sc_hd__buf_1 on every input. The figure stayed at 2.069 V, now
   from gate to source of a TRIM input buffer: the buffer's own kick reaches its input
   pin through the bench's 1 kOhm source.
3. A res_high_po of 2 kOhm and a 0.2 pF MIM capacitor in front of every input buffer
   except the comparator's and vstim_ok's. The pins no longer show the kick, but the CLK
   buffer's output stage still reaches 2.052 V from output to internal node.

The kit cell cannot be changed, and the kit buffers are where the logic meets the analog
core by design. Since the TRIM pins went with the on-chip search, the worst kit figure
is 2.055 V at ff_hot (CLK input buffer, output to internal node) and 2.055 V at the ss
crossing (COARSE output buffer, output to source). The changes below leave both at
2.055 V.

Our own devices
---------------

Before the changes below our own devices reached 2.040 V at the ss crossing and 2.020 V
at ff_hot. A run with more nodes saved showed where:

.. list-table::
   :header-rows: 1

   * - Node
     - Past the rail
     - Cause
   * - DAC bit complements CB0 to CB3
     - 60 mV above VDD
     - gate-drain overlap of the complement inverters on the kit buffers' edges
   * - bias enable ONB
     - 53 mV below ground
     - the bias switches' sources fall from VDD onto the outputs as they close, through
       their gates
   * - VBP of the memory bias
     - 22 to 29 mV above VDD
     - VBP floats for 20 ns when ON rises (failure note "Memory bias line VBP above VDD
       when ON rises")
   * - park NAND output, fine OTA reset inverter
     - 22 to 25 mV above VDD
     - gate-drain overlap on the kit buffers' edges
   * - DAC legs (ff_hot)
     - 5 to 36 mV above VDD
     - the cascode gate lifts parked legs when ON rises (failure note "DAC legs above VDD
       when ON rises")

We made every logic node that only drives switches out of g5v0d10v5 devices, as in the
level shifters, the comparator and the trim decoder: the DAC's bit complements with their
dump switches, the DAC's enable inverter and XMOFF, and the park NAND with its output
inverter. Where thin switch gates stay on the node, the input edge is slowed by a
100 kOhm res_high_po in front of the inverter, whose own 17 fF gives an edge of about
2 ns: the bias enable (with 0.1 pF on ONB), the memory bias enable and the fine OTA's
reset inverter. The park NAND output carries 0.1 pF, so ON moves in about 10 ns. VBP
carries 0.5 pF to VDD.

After the changes our own devices reach 2.0019 V at ff_hot and 1.9994 V at the ss
crossing, 1.820 V at tt and 1.640 V at ss_cold. The DAC and park no longer appear past
1.98 V. What is left at VDD 1.98 V:

.. list-table::
   :header-rows: 1

   * - Node
     - ff_hot
     - ss crossing
     - Cause
   * - fine OTA outputs OA, OB
     - 2.0019 V
     - 1.9994 V
     - they rest at VDD through their 47 kOhm loads while the OTA is off; when ON and
       FRST rise, the reset current gate RG comes up with the memory bias and lifts them
       through the gate-drain capacitance of XM5 and XM6
   * - fine OTA input XS
     - 1.9962 V
     - 1.9916 V
     - held at VDD only by the weak pull-up XMXS, which lets go when ON rises while X
       moves
   * - bias switch outputs IBCMP, IBDAC, IBMEM
     - 1.9854 V
     - 1.9948 V
     - the switch gates couple into outputs that sit at ground with nothing holding them
   * - ON at the gates of XMB5 and XMXS
     - 1.9864 V
     - 1.9901 V
     - ON dips below ground as it starts to rise; not traced further, the 4 um park
       output stage halved it at ff_hot
   * - VBP
     - 1.9865 V
     - 1.9849 V
     - the floating gap of VBP, now on 0.5 pF
   * - enable inverter inputs and outputs in bias and memcell_bias
     - 1.9864 V
     - 1.9866 V
     - residual kicks of a few mV through the slowed inverters
   * - fine OTA reset nodes RSTB, RG, TG
     - 1.9851 V
     - 1.9850 V
     - RG and TG dip below ground when RST switches the reset current
   * - vstim_ok internal gates OKB, VLB, O1, NS
     - 1.9807 V
     - 1.9808 V
     - under 1 mV, the kick of the kit input buffer on OK

The fine OTA outputs need a change to the OTA itself, for example a power-down state that
keeps OA and OB below VDD, or thick devices on them. The attempts on our own devices are
recorded in the attempt files on own thin devices at VDD 1.98 V.

The held bias lines added an enable inverter to the DAC whose output ONB also drives the
thin gates of the hold delay. With ON straight into it and a few fF on its output, ONB
rang 35 mV above VDD and XMHR reached 2.0144 V at the ss crossing (gate to source). A
100 kOhm resistor in front of it, 0.1 pF on ONB and 0.2 pF on ON at the park output
bring the ss crossing back to 2.0014 V, again on OA. ff_hot gives 2.005 V on OA, a few
mV above the figure before the held lines.

The bench logic_edges (row logic_edge_stress) drives the enable chain, the bias switches
and the DAC through kit buffers, with ON and the code changing together as the sequencer
does, runs in about a minute and prints the largest voltage from those nets to the
opposite rail at VDD 1.98 V. Before the changes, with the bit complements still thin and
in its list, it gave 2.025 V at ss (a bit complement) and 2.021 V at ff (the bias enable).
After them it gave 1.995 V at both, on IBDAC: when a code bit falls with ON rising, its
legs drop until the dump switch takes them, and the cascodes' overlap pulls the bias
line, still at ground, 15 mV below it. The channel benches never change the code, so
only this bench shows that case; before the changes it was 12 mV. With the held lines
the bench also scans the DAC's ONB, SAMPLE and SAMPLEB, and the worst node is now
SAMPLE at 1.994 to 1.995 V at all three corners: it rests at VDD through the long,
weak XMSP, and QD lifts it through the gate of XMHQ as the reference turns on.
