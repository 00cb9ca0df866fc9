* trim: offset-binary sink trim, 16-step PMOS pedestal and 0 to 31 NMOS steps into D
* The NMOS steps are switched at their drains and the pedestal at its gate, by thick
* devices driven from a thick decoder, so no logic node touches a thin device.
.subckt trim D ITREF ON HALF T0 T1 T2 T3 T4 VDD VSS

* decoder
XMI1 T4B T4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; thick logic, 1.62 V leaves the PMOS 0.5 V of overdrive at ss
XMI2 T4B T4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA01 ENB0 ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA02 ENB0 T0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA03 ENB0 ON NA0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA04 NA0 T0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA05 EN0 ENB0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slow edge
XMA06 EN0 ENB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; slow edge
XMA11 ENB1 ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA12 ENB1 T1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA13 ENB1 ON NA1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA14 NA1 T1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA15 EN1 ENB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA16 EN1 ENB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA21 ENB2 ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA22 ENB2 T2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA23 ENB2 ON NA2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA24 NA2 T2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA25 EN2 ENB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA26 EN2 ENB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA31 ENB3 ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA32 ENB3 T3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA33 ENB3 ON NA3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA34 NA3 T3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA35 EN3 ENB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA36 EN3 ENB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA41 ENB4 ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA42 ENB4 T4B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA43 ENB4 ON NA4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA44 NA4 T4B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA45 EN4 ENB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA46 EN4 ENB4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH1 ENBH ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2 ENBH HALF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3 ENBH ON NAH VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH4 NAH HALF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH5 ENH ENBH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH6 ENH ENBH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference: ITREF is ten steps, the PMOS unit is half a step
XMP1 ITREF ITREF VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=15.22 as=15.22 pd=111.1 ps=111.1 ; gm/ID 14 at 0.94 uA a finger (code 15)
XMP2 NREF ITREF VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=15.22 as=15.22 pd=111.1 ps=111.1 ; copies ITREF into the NMOS diode
XMN1 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19 ; ten steps, gm/ID 18 at 1.9 uA a finger

* pedestal and half step, gated at the gate
XMP3 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=32 ad=23.93 as=23.93 pd=174.6 ps=174.6 ; 32 units, 16 steps
XMP4 D HG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one unit, half a step
XMG1 ITREF ON PG VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; passes ITREF (0.48 V at ss) with 1.1 V of gate drive, settles the pedestal gate in 0.2 us
XMG2 PG ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3 ITREF ENH HG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4 HG ENH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS steps behind their drain switches, one instance a step so each varies on its own
XMW0 D EN0 N0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; width follows the step count
XMS0_0 N0 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 18 at 1.9 uA (code 15), saturated at D down to 0.2 V
XMW1 D EN1 N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS1_0 N1 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1_1 N1 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMW2 D EN2 N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2_0 N2 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2_1 N2 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2_2 N2 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2_3 N2 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMW3 D EN3 N3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMS3_0 N3 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3_1 N3 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3_2 N3 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3_3 N3 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3_4 N3 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3_5 N3 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3_6 N3 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3_7 N3 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMW4 D EN4 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 ; switch of 16 steps, 10 mV at 36 uA
XMS4_0 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_1 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_2 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_3 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_4 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_5 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_6 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_7 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_8 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_9 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_10 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_11 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_12 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_13 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_14 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4_15 N4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire
Cw_d D VSS 60f ; wire
Cw_itref ITREF VSS 20f ; wire
Cw_nref NREF VSS 150f ; wire
Cw_pg PG VSS 30f ; wire
Cw_n0 N0 VSS 14f ; wire
Cw_n1 N1 VSS 18f ; wire
Cw_n2 N2 VSS 26f ; wire
Cw_n3 N3 VSS 42f ; wire
Cw_n4 N4 VSS 74f ; wire
.ends trim
