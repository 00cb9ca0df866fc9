Held-current noise, attempt 2
=============================

Row noise_100 (model_noise.noise_3sigma_c2_pct, at most 0.03%).

On top of attempt 1, the gate of the regulation amplifier's current source XM3 was held
as well, and the NMOS mirror XM5 and XM6 that sets the current of XM1 went from l=2 to
l=4 at the same gm/ID.

Runs: model_noise bench, memory core extracted, rest schematic, model.

=========  ==========  ==========
Corner     Code 2      Code 15
=========  ==========  ==========
tt         0.0773%     0.0297%
ss_cold    0.0820%     0.0338%
ff_hot     0.0752%     0.0280%
=========  ==========  ==========

The change took little at code 2, where 46% of the noise power was the DAC leg elements'
own 1/f and channel noise, and it left code 15 above its row at ss_cold.
