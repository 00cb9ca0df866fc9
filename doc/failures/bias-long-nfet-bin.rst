Long bias NMOS rejected by the model at ss
==========================================

The VREF-gated bias device of the OTA was first drawn as nfet_01v8 w = 0.42, l = 20.
At ss the model stops with "Pclm is not positive" for that geometry, so no run
started. The device is now w = 0.5, l = 20, which every corner accepts and which
gives 0.45 uA at ss_cold, 0.52 uA at tt and 0.58 uA at ff_hot. Seen in the DC
operating point of the bias cell at ss, 0 C, outside signoff.
