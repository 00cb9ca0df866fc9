DAC hold on the ON line
=======================

The first delay of the DAC's hold charged its RC from the ON input itself. With that
load on ON, source_settle read 20 us at ss_cold (source_on bench), against 4.6 us
before. The current into the 2.7 V return alternated by about 0.1 uA from one time step
to the next for tens of microseconds after the source turned on at code 1, and the bench
compares single points with 0.1% of 44 uA. The alternation was traced to the level
shifter output that drives the source's off switches: ON feeds that shifter, and the
trapezoidal rule kept ringing there once the load had kicked it. At reltol 1e-6 the same
circuit settled in 4.66 us, so the ringing is numerical, but the row reads the bench as it
is.

The RC is now fed from VDD through a minimum PMOS gated by ONB, so nothing but the
inverter input loads ON. source_settle reads 4.67 us at ss_cold, 4.04 us at tt and
3.50 us at ff_hot.

Two timing points came out of the same runs. With the hold at 1 us after ON the leg
gates had not yet reached the reference, and the source at code 1 came out 0.7% low; the
hold now comes 1.7 to 1.8 us after ON. With a half-size dummy beside each hold switch
the leg gate line moved 19 uV at the hold in that version, about 0.02% of the current.
