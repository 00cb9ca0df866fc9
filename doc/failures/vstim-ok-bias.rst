VSTIM detector bias over its core budget
========================================

The first bias of the detector was one pfet_01v8 of 0.42 um by 20 um with its gate on
VSS, feeding an NMOS diode and a 1:1 tail. It drew 0.78 uA at 1.98 V, and with the tail
the detector took 1.56 uA from VDD against a budget of 1 uA. The same device also
stopped the ss run, because the kit's ss model rejects that geometry (negative Pclm).

The fix is a chain of five 0.42 um by 8 um pfet_01v8 into a diode four times the tail.
The detector now takes 0.36 to 0.51 uA from VDD at 1.98 V, with OK high or low.
Seen in benches/vstim_ok_trip.sp at tt (current) and ss_cold (model error).
