DAC output 0.75% high at ff_hot from cascode body current
=========================================================

In the first DAC each leg's nfet_g5v0d10v5 cascode took the whole IDAC voltage, up to
3.8 V at ff_hot. The model gives about 1% of the channel current as body current at
VDS = 4 V, and that current is drawn from IDAC. The source therefore ran 0.75% high
at ff_hot (728.6 uA against 723.2 uA without it, nominal resistor).

The fix adds one shared nfet_g5v0d10v5 (XMTOP, w = 70, l = 1) between IDAC and the
legs, with its gate on VDD. It takes all but about 0.6 to 1 V of the swing, so each
leg cascode sees less than 1 V and the top device under 3 V, where the body current is
below 0.05%. Seen in the DC operating point of bias, dac and source at ff, 70 C,
outside signoff.
