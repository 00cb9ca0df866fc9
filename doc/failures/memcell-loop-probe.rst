Fine loop gain read as zero at the memory cell pin
==================================================

The first loop bench put the probe between the memory cell's X pin and the X node. The
cell both sinks its current and senses X through that one pin, so the signal crossed
the probe in both directions and the probe read a loop gain near -200 dB. The same
bench held the gate of the memory device through 1 GOhm for the fine loop's operating
point, and ngspice's 1 pS gmin at the junctions pulled it 0.7 mV low, which saturated
the fine pair.

The fix builds the cell from its parts in the bench and breaks the fine loop where the
fine sense device meets X, so the current output and the sense input sit on opposite
sides of the probe. The gate is now held through 10 MOhm, whose pole at 3.5 kHz is far
below the fine loop's crossover near 0.5 MHz. The fine loop reads 83 to 91 degrees.

Seen at tt in the memory cell loop bench, now part of benches/loops.sp.
