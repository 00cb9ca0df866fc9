Held-current noise above its budget
===================================

The plan gives the held-current noise 0.03% of the 750 uA mismatch budget (three sigma).
The model's estimate from .noise of the memory in its sampling state is 0.12% at tt,
ss_cold and ff_hot (model bench, extracted memory core), four times that. Most of it lies
between 10 kHz and 1 MHz, inside the fine loop's bandwidth, so it is current noise at X
that the fine hold stores. ngspice did not give us a per-device breakdown of that run, so
the device that makes it is not known yet, and no fix has been tried.

The estimate sits beside the mismatch figures and is not added to them: the transistor
runs are noiseless in transient, and their mismatch stays under 0.06% at code 15. Even
with 0.12% of random spread on every interval, the 0.5% limit at 750 uA keeps a margin
of more than 0.3 percentage points. The first things to try are a longer fine-pair
degeneration and a narrower fine loop once the noisy device is found.
