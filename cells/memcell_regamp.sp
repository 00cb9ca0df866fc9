* drain regulation amplifier: common-gate input at D against a replica, into a thick PMOS
* mirror that drives the cascode gate against a thick NMOS sink
* Steps of X carry CG past both rails through the cascode's gate capacitance, so only thick
* devices and a MIM capacitor touch CG. PD, the one thin node of the signal path, is a diode.
.subckt memcell_regamp D CG VBP ONB VDD VSS

* input and replica
XM1 PD VB D VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; gm/ID 18 at 2 uA
XM2 VB VB VDR VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; replica of XM1
XM4 VB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 uA, one finger of the bias diode
XR1 VDR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=109.5 ; 110 kOhm, 2.2 uA puts D at 0.24 V
XC1 VDR VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; filters the reference

* output mirror and sink
XM8 PD PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gm/ID 15 at 2 uA, 0.22 uA/um
XM9 CG PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 ; two fingers of XM8, 4 uA
XM3 NB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 uA, one finger of the bias diode
XM5 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 15 at 2 uA, 0.24 uA/um
XM6 CG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 ; two fingers of XM5, gm*ro 1000 at 1 V
XC2 CG VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, dominant pole

* off: cascode gate to ground
XM7 CG ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 to 4 uA: CG falls over microseconds, so D is not pulled below ground
.ends memcell_regamp
