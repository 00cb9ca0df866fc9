memcell alone: held-current step of the coarse memory when its storage switch opens
* VD holds D where 750 uA flows from it into D while the switch diode-connects M_c
* (a DC sweep finds that voltage first). The switch opens at 5 us.

VDD VDD 0 {vdd}
VSS VSS 0 0
VD D 0 0.6
VSW G 0 PULSE({vdd} 0 5u 5n 5n 1 2)
XSW D G GC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fine pair balanced at the OTA's common mode, tails from a 10 uA diode
VGF1 GF1 0 1.0
VGF2 GF2 0 1.0
IBN VDD VBN 10u
XMB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87

Xdut D GC GF1 GF2 VBN VDD VSS memcell

.control
set num_threads=1
option reltol=1e-5

* drain voltage for a 750 uA sample
dc VD 0.3 1.2 1m
meas dc vd_sample when i(VD)=-750u
set vd_sample = $&vd_sample
alter VD dc = $vd_sample

tran 5n 10u
meas tran i_sample avg i(VD) from=4u to=4.9u
meas tran i_held avg i(VD) from=9u to=10u
let step = (i_held - i_sample) / i_sample * 100
let sample_ua = -i_sample * 1e6
echo "vd_sample_v = $vd_sample"
echo "sample_ua = $&sample_ua"
echo "hold_step_pct = $&step"
.endc
.end
