Held-current noise, attempt 3
=============================

Row noise_100 (model_noise.noise_3sigma_c2_pct, at most 0.03%).

On top of attempt 2, the devices that carry the current were made quieter. The DAC
element went from w=1 l=4 at gm/ID 10 to w=1 l=8 at gm/ID 6.5, with a 20 uA reference
(four bias units, sixteen reference elements) and 2 pF on the held cascode gate line.
XM1 went to w=18 at 4 uA through a 1:1 PMOS mirror, and XM5 and XM6 to w=5 and 10, l=8,
at gm/ID 8.

Runs: model_noise bench, memory core extracted, rest schematic, model.

=========  ==========  ==========
Corner     Code 2      Code 15
=========  ==========  ==========
tt         0.0660%     0.0253%
ss_cold    0.0709%     0.0279%
ff_hot     0.0644%     0.0237%
=========  ==========  ==========

Code 15 met its row at every corner. At code 2 the memory core's device M_c gave 0.037%
and the source's reference device 0.018% on their own (per-device split of the tt noise
deck), together 0.041%, already above 0.03% before any noise of the blocks changed
here. The kept design holds the memory's PMOS bias line in memcell_bias in place of the
XM3 gate and gives 0.0592%, 0.0627% and 0.0574% at code 2 (tt, ss_cold, ff_hot).
