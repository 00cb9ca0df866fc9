Own thin devices at VDD 1.98 V, attempt 1
=========================================

Row thin_own_stress_750 (channel_750.thin_own_max_v, at most 1.98 V), at ff_hot and at ss
devices, 0 C, VDD 1.98 V and VSTIM 5.5 V. Before: 2.020 V at ff_hot and 2.040 V at the
ss crossing, on the DAC's bit complements.

Changed: a 100 kOhm res_high_po in front of each DAC bit-complement inverter, with the
inverters widened to 1 and 2 um; the bias enable inverter widened to 2 um with 50 fF on
its output; a 100 kOhm resistor in front of the park NAND and in front of the reset
inverter and reset switches of the fine OTA; 0.5 pF from VBP to VDD.

Run: channel_750, memory core extracted, the other blocks schematic. ff_hot 2.0069 V
(DAC legs L0 to L3, output switch source to bulk); ss crossing 1.9993 V (fine OTA output
OB, drain to bulk of XM2).

Short because the delayed complements left legs floating, which the cascode gate then
lifted past VDD (failure note "DAC legs above VDD when ON rises"), and because the fine
OTA outputs, which rest at VDD through their loads while the OTA is off, are lifted 19
to 22 mV above it when the reset current gate comes up with the memory bias. That is not
an inverter edge.
