* rail25: clamped 2.5 V rail from VSTIM for the isolation gates
.subckt rail25 V25 VSTIM VSS

* PTAT current, 0.5 uA
XMN1 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 62 nA/um, gm/ID 16
XMN2 VP G SR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8x XMN1, n Vt ln 8 across XR1
XR1 SR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=300 $ 141 kOhm, 70 mV at 0.5 uA
XMP1 G VP VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for supply rejection, gm*ro 150
XMP2 VP VP VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMP1

* start-up
* XMNS kicks the core while the output is low. XMPS1 turns off once T is up and XMNS2,
* a copy of the core current, then holds SU low.
XMPS1 SU T VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 0.2 uA with T up
XMNS2 SU G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA, beats XMPS1
XMNS VP SU G VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, off in operation

* reference: PTAT on XR2 plus two gate voltages, 1 uA
XMP3 T VP VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the core current
XMNR T T S VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of XMNF at equal density and source voltage
XR2 S N3 VSS sky130_fd_pr__res_high_po w=0.69 l=800 $ 377 kOhm, sets the PTAT share for a flat rail over corners
XMN3 N3 N3 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion, about -1 mV/K
XMN4 N4 N4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN3

* output follower
XMNF VSTIM T V25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 uA/um, weak inversion, sources mA on a droop
XMNB V25 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA bleed, matches XMNR density
XCD V25 VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, holds the rail while the follower wakes

* wire
Cw_t T VSS 10f
.ends
