Held-current noise above its budget
===================================

The plan gives the held-current noise 0.03% of the 750 uA mismatch budget (three
sigma), and rows noise_750 and noise_100 hold the model's estimate to it at codes 15 and
2. The estimate is a .noise run of the memory in its sampling state, weighted by what
changes between the fine hold and the middle of the anodic phase (Channel model, the
section on the model's terms), so noise slower than about 1 kHz drops out and noise up
to the fine loop's bandwidth near 1 MHz counts in full. The first estimate was four to
five times the budget (model_noise bench, memory core extracted, rest schematic):

=========  ==========  ==========
Corner     Code 15     Code 2
=========  ==========  ==========
tt         0.121%      0.145%
ss_cold    0.125%      0.150%
ff_hot     0.115%      0.141%
=========  ==========  ==========

Where it came from
------------------

We split the noise by device in a copy of the bench's tt noise deck outside the
repository: ngspice gives each device's spectrum in the noise1 plot when the noise
command has a points-per-summary argument, and each spectrum was weighted as the model
weights the total. The table gives each group's share of the noise power and, beside
it, the three-sigma figure that the group would give alone.

===================================  ================  ================  ================  ================
Group                                Code 15, before   Code 15, after    Code 2, before    Code 2, after
===================================  ================  ================  ================  ================
DAC reference device XMR             36.1%, 0.073%     0.0%              26.0%, 0.074%     0.0%
bias copy XMD                        24.2%, 0.060%     0.0%              17.3%, 0.061%     0.0%
regulation amplifier                 11.7%, 0.041%     17.3%, 0.011%     11.2%, 0.049%     8.5%, 0.017%
memcell_bias                         10.3%, 0.039%     0.3%, 0.001%      9.5%, 0.045%      2.7%, 0.010%
bias pass device XMP                 7.0%, 0.032%      0.0%              6.2%, 0.036%      0.5%, 0.004%
bias OTA                             4.8%, 0.027%      0.1%, 0.001%      7.0%, 0.038%      1.2%, 0.007%
DAC leg elements                     2.4%, 0.019%      21.6%, 0.012%     13.3%, 0.053%     32.3%, 0.034%
memory core                          2.3%, 0.019%      56.8%, 0.020%     6.3%, 0.036%      39.2%, 0.037%
source                               0.1%, 0.004%      2.7%, 0.004%      1.5%, 0.018%      8.9%, 0.018%
fine OTA, buffers, switches, rest    1.1%, 0.013%      1.2%, 0.003%      1.9%, 0.020%      6.7%, 0.015%
===================================  ================  ================  ================  ================

Three quarters of it was the reference chain. The 1/f and channel noise of the DAC
reference and of the bias copy that feeds it reached the output multiplied by 150 at
code 15 (15 in the DAC, 10 in the source). The memory side came in through its drain. Noise of the regulation amplifier's
replica branch and of the memory's bias lines moved D, and the output conductance of the
memory device turned that into current.

What was done
-------------

Every line that only sets a bias is now sampled for the first microseconds after ON
rises and then held for the rest of the pulse. The noise on a held line is frozen for the
pulse, so the memory samples the same current that the anodic phase delivers, and the
frozen sample only sets the amplitude of that pulse.

* The DAC holds its leg gates (Q) and leg cascode gates (IBH) 1.7 to 1.8 us after ON
  rises, from its own RC delay fed from VDD. The reference now runs at 20 uA (XMD
  four units, sixteen reference elements), so the leg gates and the 2 pF on IBH still
  charge in time.
* The regulation amplifier holds the gate of its input device XM1 3.3 to 3.5 us after ON.
* memcell_bias holds the PMOS bias line VBP 3.3 to 3.5 us after ON, through a transmission
  gate that also passes VDD while ON is low.

Each delay is a 600 kOhm or 1.2 MOhm res_high_po charging 7 pF of PMOS gate from VDD,
read by a long-channel inverter, and the times above come from a deck of the delay chain
alone at the three corners.

Each hold switch sits in a well tied to the node it samples from. The only junction on a
held line then has no voltage across it, so the line does not droop over the pulse, and
an operating point with ON high (the model's noise deck, the loops and source_out
benches) finds it at the driven value. The noise deck needed no change.

The devices that still carry the current were made quieter. The DAC element is now
nfet_01v8 w=1 l=8 at gm/ID 6.5 (was w=1 l=4 at gm/ID 10), XM1 is w=18 l=4 at 4 uA through
a 1:1 PMOS mirror, and XM5 and XM6 run at gm/ID 8 with l=8.

Results
-------

model_noise bench, memory core extracted, rest schematic:

=========  ==========  ==========
Corner     Code 15     Code 2
=========  ==========  ==========
tt         0.0264%     0.0592%
ss_cold    0.0277%     0.0627%
ff_hot     0.0237%     0.0574%
=========  ==========  ==========

noise_750 is met at every corner. noise_100 is not. At code 2 the memory core's device
M_c and the source's reference device XM1 give 0.041% together at tt (0.037% and
0.018%), and neither is in the blocks changed here. The three attempts on it are
recorded as Held-current noise, attempts 1 to 3.

The change costs a little elsewhere. The source at code 15 fell 0.6% (745.5 uA against
749.8 uA at tt, source_on bench), the DAC reference draws 20 uA instead of 5 uA while ON
is high (not in standby), and source_settle reads 4.67 us at ss_cold against 4.62 us
before (4.04 us at tt, 3.50 us at ff_hot). The DAC bench steps its code with ON high,
which the sequencer never does, and the bit edges couple into the held cascode gates.
Its lsb reads 49.33 uA against 49.98 uA before at tt, of which the amplitude change above
is half, and DNL is at most 0.12 LSB (ss_cold). The added devices make the memory transient of the
model bench about 10% slower per code (41.9 s against 37.9 s at code 15 in a copy of its
deck at tt). The two design failures of the holds themselves are noted under
DAC hold on the ON line and DAC hold and bit edges.
