* memcell_coarse: coarse storage switch, reaching X through the isolation device
* A leakage buffer placed beside it holds MC at the stored voltage. XCZ, switched in by
* LEAD, bridges the inner switch so that the coarse loop (memory device diode-connected
* through the cascode) keeps its phase margin. LEAD opens half a tick before COARSE, so
* the loop settles out the charge of XMZ, and in the hold XCZ hangs from GC on a floating
* node: the buffer's offset at MC never reaches GC through it.
.subckt memcell_coarse X GC MC COARSE LEAD COARSEI VSS
XMS1 X COARSEI XC VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=8.7 pd=55.48 ps=66.1 ; isolation, 2.5 V gate keeps XC below 1.5 V; 0.3 kOhm for the coarse loop
XMS2 XC COARSE MC VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.35 pd=27.48 ps=33.1 ; 0.2 kOhm at ss; its charge lands on MC, which the buffer restores
XMS3 MC COARSE GC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small, its charge alone reaches GC

* lead across XMS3
XMZ NZ LEAD MC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.06 ; 0.3 kOhm at ss, below the reactance of XCZ at the crossover; NZ on the smaller drain side, because its leakage reaches GC
XCZ GC NZ sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF, bottom plate on the floating side
.ends memcell_coarse
