VSTIM detector output lifted by the reference
=============================================

In channel_750 at ff_hot the output O1 of the detector's amplifier rose 0.16 mV above
VDD when ON went high, which put 1.9802 V across thin devices at VDD 1.98 V. The bias
block kicks the shared VREF by about 1 mV when it switches on. O1 is held high only by
a mirror device in triode at a current below 0.1 uA, so the kick through the overlap
capacitance of the reference-side input device moved it.

The fix feeds VREF to the amplifier through a 100 kOhm and 200 fF low-pass. The trip
points in benches/vstim_ok_trip.sp stayed at 4.32 to 4.34 V rising and 4.20 V falling.
