* memcell: the matching-critical core of the current memory, drawn as one leaf
.subckt memcell D GC GF1 GF2 VBN VDD VSS

* coarse memory
XMC D GC VSS VSS sky130_fd_pr__nfet_01v8 w=540 l=1 nf=20 ad=82.22 as=82.22 pd=573.1 ps=573.1 ; gm/ID 15 at 890 uA (1.6 uA/um), Vdsat 0.12 V
XCC GC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF beside 2.8 pF of gate, hold step 0.3 mV

* fine storage
XCF1 GF1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91 m=4 ; 0.5 pF, kT/C is 1.3 nA rms at the pair
XCF2 GF2 VSS sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91 m=4 ; matches XCF1, common-centroid units

* fine pair, mirrored into D
XMF1 P1 GF1 S1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 ad=2.175 as=2.175 pd=16.74 ps=16.74 ; gm/ID 18 at 10 uA
XMF2 P2 GF2 S2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 ad=2.175 as=2.175 pd=16.74 ps=16.74 ; matches XMF1
XMF3 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=4 ad=1.088 as=1.088 pd=8.95 ps=8.95 ; 10 uA, range of the correction
XMF4 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=4 ad=1.088 as=1.088 pd=8.95 ps=8.95 ; matches XMF3
XRF1 S1 S2 VSS sky130_fd_pr__res_high_po w=0.35 l=79.3 ; 80 kOhm, pair transconductance 11 uS
XMF5 P1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=8 ad=4.894 as=4.894 pd=36.36 ps=36.36 ; gm/ID 15 at 10 uA
XMF6 P2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=8 ad=4.894 as=4.894 pd=36.36 ps=36.36 ; matches XMF5
XMF7 D P1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=8 ad=4.894 as=4.894 pd=36.36 ps=36.36 ; copies XMF5 into D
.ends memcell
