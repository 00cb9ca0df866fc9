Own thin devices at VDD 1.98 V, attempt 4
=========================================

Row thin_own_stress_750 and its crossing row thin_own_stress_750_ss_high, with
logic_edge_stress. After the held bias lines went in, the ss crossing (ss devices, 0 C,
VDD 1.98 V, VSTIM 5.5 V) gave 2.0144 V on XMHR of the DAC, gate to source: the DAC's
enable inverter, which now also drives the thin gates of the hold delay, took ON edges
straight in and its lightly loaded output rang 35 mV above VDD.

Changed, from attempt 3: a 100 kOhm res_high_po in front of the DAC's enable inverter
and 0.1 pF on its output ONB, and 0.2 pF on ON at the park output. The logic_edges bench
now also scans the DAC's ONB and its hold controls SAMPLE and SAMPLEB.

Runs: channel_750, memory core extracted, the other blocks schematic, ss crossing
2.0014 V and ff_hot 2.005 V, both on the fine OTA output OA (drain to bulk of XM1).
logic_edges at VDD 1.98 V: the DAC's ONB from 22 mV to 4 mV above VDD, ON from 11 mV
to 6 mV, and 1.9952 V (tt), 1.9950 V (ss_cold) and 1.9936 V (ff_hot) on the DAC's
SAMPLE, which QD lifts through XMHQ when ON rises.

Short for the same reason as attempt 3: the fine OTA outputs are lifted past VDD by
their reset current gate, which no change to the logic reaches, and with VDD at its
1.98 V limit every node that a kick moves past the rail by any amount fails the row.
A 32 fF capacitor on SAMPLE cut its kick to 6.5 mV in logic_edges at ss, but it also
slowed the fall of SAMPLE that starts the hold (in the bench's 2 us ON pulses SAMPLE
fell only to 1.72 V instead of 1.44 V), so it was taken back.
