* memcell_coarse: coarse storage switch, reaching X through the isolation device
* A leakage buffer placed beside it holds MC at the stored voltage. XCZ, switched in by
* LEAD, bridges the inner switch so that the coarse loop (memory device diode-connected
* through the cascode) keeps its phase margin. LEAD opens half a tick before COARSE, so
* the loop settles out the charge of XMZ, and in the hold XCZ hangs from GC on a floating
* node: the buffer's offset at MC never reaches GC through it.
.subckt memcell_coarse X GC MC COARSE LEAD COARSEI VDD VSS

* outer switches
* XMS2 opens with XMS1 on COARSEI, a level shifter's delay after XMS3. On the same edge as
* XMS3, its charge pulled MC down while XMS3 still conducted, and part of it reached GC
* (40% of the hold step at ff_hot) in a share that no dummy tracks over the corners.
XMS1 X COARSEI XC VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=8.7 pd=55.48 ps=66.1 ; isolation, 2.5 V gate keeps XC below 1.5 V; 0.3 kOhm for the coarse loop
XMS2 XC COARSEI MC VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=4.35 pd=27.74 ps=33.05 ; 0.6 kOhm at ss; its charge lands on MC, which the buffer restores

* inner switch and its dummy
* XMS3, XMD and XMZ sit in an isolated p-well on MC, which the buffer holds within a few
* mV of GC in the hold, so no junction on GC or NZ has a bias to leak through. On the
* substrate, the two junctions of XMD alone pushed the droop at code 1 and 70 C past 0.2%.
XMS3 MC COARSE GC MC sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small, its charge alone reaches GC
XMD GC CB GC MC sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy, half of XMS3 with both ends on GC: takes back the charge that XMS3 leaves there

* lead across XMS3
XMZ NZ LEAD MC MC sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.06 ; 0.3 kOhm at ss, below the reactance of XCZ at the crossover; NZ on the smaller drain side
XCZ GC NZ sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF, bottom plate on the floating side

* dummy drive
* Thick devices on a slow copy of COARSE, so that XMD turns on after XMS3 has opened.
* CB meets thin oxide only at the gate of XMD, across to GC and MC. They kick it a few mV
* past VDD as sampling starts, but only while they sit high, so XMD never holds more
* than VDD across its gate.
XRD COARSE CD VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; 0.2 MOhm
XCD CD VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, 0.2 us with XRD
XMIP CB CD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 2 fF
XMIN CB CD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of XMIP for a middle threshold
.ends memcell_coarse
