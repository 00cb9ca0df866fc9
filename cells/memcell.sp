* memcell: dual-loop current memory with leakage-compensated switches and regulated cascode

* unity-gain buffer that holds a switch middle node at the stored voltage
* Complementary inputs: at ss and 1.62 V neither pair alone covers 0.45 to 1.3 V.
.subckt memcell_buffer IN INN OUT VBN VBP VDD VSS
XM1 NA IN TN VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; deep weak inversion (gm/ID 25), works down to 0.6 V at ss
XM2 OUT INN TN VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XM1
XM3 NA NA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 18 at 0.1 uA
XM4 OUT NA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XM3
XM5 TN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 0.2 uA from the bias line
XM6 PA IN TP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion, works up to 0.6 V at ss
XM7 OUT INN TP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XM6
XM8 PA PA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 20 at 0.05 uA
XM9 OUT PA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XM8
XM10 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 0.05 uA from the bias line
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, unity gain near 2 MHz
.ends memcell_buffer

* fine-loop OTA: degenerated NMOS pair into resistor loads, gain near one
* While RST is high the tails are swapped for equal currents straight into the loads,
* so both outputs sit at the running common mode whatever the inputs are.
.subckt memcell_ota INP INN OA OB RST RSTB VBN VDD VSS
XM1 OA INP SA VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; gm/ID 15 at 15 uA
XM2 OB INN SB VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; matches XM1
XM3 SA TG VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=2 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; 15 uA, three fingers of the bias diode
XM4 SB TG VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=2 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; matches XM3
XM5 OA RG VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=2 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; reset current, matches XM3
XM6 OB RG VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=2 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; matches XM5
XM7 VBN RSTB TG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 TG RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 VBN RST RG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 RG RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 SA SB VSS sky130_fd_pr__res_high_po w=0.35 l=37.2 ; 38 kOhm, with 2/gm sets the input range to 0.7 V
XR2 VDD OA VSS sky130_fd_pr__res_high_po w=0.35 l=46.2 ; 47 kOhm, 0.7 V drop puts OA where the fine pair wants it
XR3 VDD OB VSS sky130_fd_pr__res_high_po w=0.35 l=46.2 ; matches XR2
.ends memcell_ota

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

* bias lines from IB, all off while ON is low
.subckt memcell_bias IB ON ONB VBP VDD VSS

* enable
XMI1 ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NMOS and PMOS lines
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; 10 uA at gm/ID 12, 1.6 uA/um
XMB2 IB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; 10 uA
XMB4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74 ; 10 uA at gm/ID 12, 0.68 uA/um
XMB5 VBP ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends memcell_bias

* memory device, its capacitor and the regulated cascode
.subckt memcell_store X D GC CG VSS
XMC D GC VSS VSS sky130_fd_pr__nfet_01v8 w=540 l=1 nf=20 ad=82.22 as=82.22 pd=573.1 ps=573.1 ; gm/ID 15 at 890 uA (1.6 uA/um), Vdsat 0.12 V
XCC GC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF beside 2.8 pF of gate, hold step 0.3 mV
XMK X CG D D sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=39.88 as=39.88 pd=278.2 ps=278.2 ; gm/ID 12 at 890 uA ss, gate 1.22 V there; body on D in an isolated p-well
.ends memcell_store

* coarse storage switch, reaching X through the isolation device
.subckt memcell_coarse X GC COARSE COARSEI VBN VBP VDD VSS
XMS1 X COARSEI XC VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; isolation, 2.5 V gate keeps XC below 1.5 V
XMS2 XC COARSE MC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 kOhm at ss passing 0.75 V
XMS3 MC COARSE GC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XMS2
Xbuf GC MC MC VBN VBP VDD VSS memcell_buffer
.ends memcell_coarse

* fine loop: sense, OTA, storage and the pair that corrects D
.subckt memcell_fine X D FINEI FRST VBN VBP VDD VSS
XMI3 FRSTB FRST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 FRSTB FRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine reference
XMR1 VFR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; 6 uA
XRR1 VFR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=149.5 ; 150 kOhm, 0.9 V
XCR1 VFR VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* sense
XMS4 X FINEI XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; isolation, drives only a gate
XCS XS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; absorbs the isolation charge when FINEI falls
Xota XS VFR OA OB FRST FRSTB VBN VDD VSS memcell_ota

* storage switches
* Thick devices on FINEI: the outputs sit at 0.9 to 1.3 V, which a thin switch
* driven from a 1.62 V core cannot pass at ss.
XMS5 OA FINEI M1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 to 10 kOhm at 0.75 to 1.0 V, small charge
XMS6 M1 FINEI GF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 OB FINEI M2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 M2 FINEI GF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuf1 GF1 M1 M1 VBN VBP VDD VSS memcell_buffer
Xbuf2 GF2 M2 M2 VBN VBP VDD VSS memcell_buffer
XCF1 GF1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF, kT/C is 1.3 nA rms at the pair
XCF2 GF2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pair, mirrored into D
XMF1 P1 GF1 S1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gm/ID 18 at 10 uA
XMF2 P2 GF2 S2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XMF1
XMF3 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; 10 uA, range of the correction
XMF4 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; matches XMF3
XRF1 S1 S2 VSS sky130_fd_pr__res_high_po w=0.35 l=79.3 ; 80 kOhm, pair transconductance 11 uS
XMF5 P1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=10 ad=4.785 as=4.785 pd=36.19 ps=36.19 ; gm/ID 15 at 10 uA
XMF6 P2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=10 ad=4.785 as=4.785 pd=36.19 ps=36.19 ; matches XMF5
XMF7 D P1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=10 ad=4.785 as=4.785 pd=36.19 ps=36.19 ; copies XMF5 into D
Cw_oa OA VSS 10f ; wire
Cw_ob OB VSS 10f ; wire
.ends memcell_fine

.subckt memcell X D IB ON ONH ONHB COARSE COARSEI FINE FINEI FRST VDD VSS V25 VSTIM
* ONH, ONHB, FINE, V25 and VSTIM are not connected: the cascode body sits on D, so its
* gate needs no stage on VSTIM, and the fine switches take FINEI.
Xbias IB ON ONB VBP VDD VSS memcell_bias
Xreg D CG VBP ONB VDD VSS memcell_regamp
Xstore X D GC CG VSS memcell_store
Xcoarse X GC COARSE COARSEI IB VBP VDD VSS memcell_coarse
Xfine X D FINEI FRST IB VBP VDD VSS memcell_fine

* wire
Cw_d D VSS 40f ; wire
Cw_x X VSS 20f ; wire
Cw_gc GC VSS 10f ; wire
Cw_cg CG VSS 10f ; wire
Cw_ib IB VSS 20f ; wire
Cw_vbp VBP VSS 20f ; wire
.ends memcell
