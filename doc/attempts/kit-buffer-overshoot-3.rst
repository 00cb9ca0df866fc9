Kit buffer overshoot, attempt 3: filtered buffer inputs
=======================================================

Rows thin_stress_750, thin_stress_100 and lshift_thin_stress.

Change
  A res_high_po of 2 kOhm and a 0.2 pF MIM capacitor in front of every input buffer of
  the logic except those of the comparator and of vstim_ok, so that the pins no longer
  see the kick and every input edge is slow.

Run
  channel_750 at ff_hot (VDD 1.98 V), memory core extracted.

Figure
  2.052 V across a thin device, in the CLK input buffer's output stage, from output to the
  internal node.

Why it fell short
  The pins no longer show the kick, but the output stage of the kit cell still rings
  above its rail on its own fast internal edge, whatever the input edge is. The kit cell
  cannot be changed, and the kit buffers are where the logic meets the analog core, so
  the part of these rows that lies inside the kit cell is out of reach.
