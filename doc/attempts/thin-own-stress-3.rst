Own thin devices at VDD 1.98 V, attempt 3
=========================================

Row thin_own_stress_750 (channel_750.thin_own_max_v, at most 1.98 V), at ff_hot and at ss
devices, 0 C, VDD 1.98 V and VSTIM 5.5 V.

Changed, from attempt 2: 0.1 pF on the park NAND output and a 4 um output stage, so ON
moves in about 10 ns and is held harder at both rails.

Run: channel_750, memory core extracted, the other blocks schematic. ff_hot 2.0019 V,
ss crossing 1.9994 V, on the fine OTA outputs OA and OB (drain to bulk of XM1 and XM2).
ON now stays within 10 mV of the rails (1.9864 V and 1.9901 V on the gate of XMB5).

Short because of the fine OTA outputs, which no change to the logic reaches, and because
a set of smaller excursions of 1 to 16 mV remains past the rails: the OTA input XS,
VBP, the bias switch outputs IBCMP, IBDAC and IBMEM, both enable inverters' inputs and
outputs, the OTA reset nodes, and vstim_ok's internal gates by under 1 mV. The failure
note on thin devices at the top of the core supply lists them with their causes.
