Held-current noise, attempt 1
=============================

Row noise_100 (model_noise.noise_3sigma_c2_pct, at most 0.03%).

The DAC held its leg gate line after a 1.7 us delay from ON and its leg cascode gate line
with it, still on its 5 uA reference and w=1 l=4 elements, with 0.2 pF on the cascode gate
line. The regulation amplifier held the gate of its input device XM1 in the same way,
and XM1 and its replica XM2 grew from w=2.5 l=1 to w=9 l=4.

Run: model_noise bench at tt, memory core extracted, rest schematic, model. Code 2 came
to 0.0785% (code 15 to 0.0322%), from 0.145% (0.121%).

The DAC reference, the bias copy and the bias OTA left the figure, but at code 2 the DAC
leg elements then carried 45% of the noise power, and the memory core, the bias lines of
the memory and the rest of the regulation amplifier most of the remainder.
