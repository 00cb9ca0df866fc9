Slow tail at code 1 from DAC legs left floating
===============================================

The first DAC switched each leg with a series nfet_01v8 between the current device
and its cascode. A leg whose bit was low left its cascode source floating. After ON
rose, those nodes recharged through their cascodes from the output, so IDAC carried
tens of nanoamperes of extra current that faded over more than 20 us. At code 1 this
kept the source current outside 0.1% of its final value to the end of the 20 us
window at ss_cold and ff_hot.

The DAC now steers: each leg always conducts through its cascode, and a pair of
switches sends the current either to the output or to VDD. No cascode source floats,
and the load on the reference does not change with the code. The source now settles
to 0.1% within 2.0 to 2.7 us at code 1 and 0.6 to 0.7 us at code 15. Seen in
benches/source_on.sp (settle_c1_us) at ss_cold and ff_hot.
