* drain regulation amplifier: common-gate input at D against a replica, into a thick PMOS
* mirror that drives the cascode gate against a thick NMOS sink
* Steps of X carry CG past both rails through the cascode's gate capacitance, so only thick
* devices and a MIM capacitor touch CG. PD, the one thin node of the signal path, is a diode.
.subckt memcell_regamp D CG VBP ONB VDD VSS

* input and replica
XM1 PD VBH D VSS sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; gm/ID 18 at 4 uA; its gate noise and the noise of its current over its gm move D, so large and at twice the replica's current
XM2 VB VB VDR VSS sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; half of XM1 at half its current
XM4 VB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 uA, one finger of the bias diode
XR1 VDR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=109.5 ; 110 kOhm, 2.2 uA puts D at 0.24 V
XC1 VDR VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; filters the reference

* hold of the input gate
* XM1 follows the replica for about 3.5 us after ON rises and then keeps its gate
* voltage for the pulse, so the noise of XM4, XM2 and XR1 no longer moves D
* while the memory samples and plays back. The switch sits in an isolated
* p-well on VB, so the held line has no junction with voltage across it.
XMHS NR ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, in series with 1.2 MOhm
XRH NR ND VSS sky130_fd_pr__res_high_po w=0.35 l=1200 ; 1.2 MOhm
XCH VDD ND VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=12 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 7 pF while ND is below the inverter threshold, hold 3.3 to 3.5 us after ON
XMHR ND ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; empties ND as ON falls
XMSN SAMPLE ND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, to limit the current while ND crosses
XMSP SAMPLE ND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XMSN
XMHB VB SAMPLE VBH VB sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VGS 0.7 V at 1.62 V; isolated p-well
XCHB VBH VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF, five times the gate capacitance of XM1, so VBH stays put as D moves

* output mirror and sink
XM8 PD PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 ; gm/ID 15 at 4 uA, 0.2 uA/um
XM9 CG PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 ; matches XM8, 4 uA
XM3 NB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2 uA, one finger of the bias diode
XM5 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; gm/ID 8 at 2 uA: noise of the XM6 current reaches D through XM1, so low gm and a long gate
XM6 CG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 ; two fingers of XM5
XC2 CG VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, dominant pole

* off: cascode gate to ground
XM7 CG ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 to 4 uA: CG falls over microseconds, so D is not pulled below ground
.ends memcell_regamp
