Own thin devices at VDD 1.98 V, attempt 2
=========================================

Row thin_own_stress_750 (channel_750.thin_own_max_v, at most 1.98 V), at ff_hot and at ss
devices, 0 C, VDD 1.98 V and VSTIM 5.5 V.

Changed, from attempt 1: the DAC's bit complements, dump switches, enable inverter and
XMOFF as g5v0d10v5 devices without the resistors; the park NAND and its inverter as
g5v0d10v5 devices behind the resistor; a 100 kOhm resistor and 0.1 pF on the bias enable
inverter; a 100 kOhm resistor in front of the memory bias enable inverter; the fine OTA's
reset switches back on RST, the resistor feeding its inverter only.

Run: channel_750, memory core extracted, the other blocks schematic. ff_hot 2.0020 V,
ss crossing 1.9989 V, both on the fine OTA outputs OA and OB. The DAC and park no longer
appear among the thin devices past 1.98 V.

Short because of the fine OTA outputs (attempt 1), and because ON itself now fell 11 mV
below ground on its rising edge, on the thin gates of XMB5 and of the XS pull-up.
