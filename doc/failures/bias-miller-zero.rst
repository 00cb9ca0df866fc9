Bias loop unstable with the nulling resistor below 1/gm
=======================================================

While the compensation was being tuned, the bias OTA had a 2 uA second stage and a
26 kOhm res_high_po in series with a 5 pF Miller capacitor. That resistor is below
1/gm of the second-stage NMOS (about 41 kOhm), so the right-half-plane zero stayed in
the loop. The loop gain crossed 0 dB near 4.4 MHz with a phase margin of -8 degrees
at tt and -13 degrees at ss_cold, and with no gain margin.

The fix doubles the second stage to 4 uA, which brings 1/gm down to about 20 kOhm,
keeps the 26 kOhm resistor and takes the capacitor to 3.2 pF. The zero now sits on
the second pole, the gain falls at one pole through a 2.6 to 2.9 MHz crossover, and
the phase margin is 83 to 96 degrees with 20 to 25 dB of gain margin over the three
corners. Seen in the bias loop bench, now part of benches/loops.sp (bias_pm_deg), at tt, ss_cold and
ff_hot.
