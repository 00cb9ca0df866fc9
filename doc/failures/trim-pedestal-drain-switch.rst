Pedestal drain switch pulled below ground
=========================================

The first revision of the thick trim decoder also switched the PMOS pedestal and the
half step at their drains, through thick NMOS switches into D. At the end of the anodic
phase X has been pulled to ground with the sink still on, so D sits at ground when
TRIM_ON falls at tick 49. The channel charge of the 40 um pedestal switch then pulled
its drain node to -0.16 V, which put 2.14 V across the pedestal PMOS at ff_hot (1.95 V
at tt). The half-step switch did the same at the end of calibration.

A PMOS pedestal cannot be steered at its drain by an NMOS without leaving a node that
a switch edge can push below ground, so the pedestal and half step went back to gate
switching, with thick pass and pull-up devices. The pass device is 6 um wide: at 2 um
the pedestal gate (2.7 pF) took 0.3 us to settle, and the trim bench read its first
code low, with a DNL of 0.26 step.

Seen in a channel_750 run at ff_hot and tt with the dev cells, and in the trim bench at
tt.
