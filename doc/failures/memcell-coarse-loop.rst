Coarse loop near oscillation
============================

When the coarse switch closed, X rang at 36 MHz with a damping ratio near 0.06 at
ss_cold (65 MHz and 0.16 at tt) in the channel_750 waveforms. The coarse loop is the
memory device diode-connected through the cascode. X integrates the difference between
the source and the memory current on about 10 pF, and the gate follows X through the
switch resistance into 4.6 pF of gate and C_c. A Tian probe where the cascode drain
meets X (loops bench, schematic) gave 25 degrees at tt and 16 degrees at ss_cold, code 15.

Three attempts came first:

- Wider switches throughout. Ten times the width gave only 33 degrees at ss_cold and
  890 uA, and the inner switch's charge, which lands on GC, would have used most of the
  fine loop's range at four times the width.
- Source degeneration of the memory device (150 and 300 Ohm, drain regulated higher).
  The cascode ran out of gate drive at ss_cold and 890 uA, and the loop lost its gain.
- A 2 pF MIM capacitor across the inner switch, with the outer switches widened. The
  margin reached 57 degrees, but once the switch opened the leakage buffer pulled MC to
  GC plus its offset, and the capacitor carried a third of that step onto GC. The
  untrimmed error of the memory bench spread from -2.04% to +1.21% over ten mismatch
  samples, against 0.085% to 0.12% before.

The fix keeps the capacitor but switches it in through its own device, XMZ, on a new
sequencer output LEAD that falls half a tick before COARSE. The loop, still closed
without its lead, settles out XMZ's charge in that half tick, and in the hold the
capacitor hangs from GC on a floating node, so the buffer's offset never reaches GC.
The isolation device and the outer thin switch are wider (their charge lands on X and
on MC, which the buffer restores), and the inner switch stays at 2 um. With the lead
switch later narrowed to 16 um (its floating node leaks onto GC), the coarse loop has
53 degrees at ss_cold and 890 uA and more elsewhere (loops bench, CI), the memory
bench's untrimmed error spreads by 0.0075% at most over three samplings, and the droop at
70 C is -0.072% at code 15 and -0.121% at code 1, inside its limit of 0.2%.
