* vstim_ok: VSTIM above 4.33 V against VREF, with hysteresis, and only while VREF is present
.subckt vstim_ok OK VREF VSTIM VDD VSS

* divider, 13 equal units plus the hysteresis piece
* DIV is VSTIM x 3/13 while OK is low, so OK rises at 4.33 V with VREF at 1.000 V.
* Once OK is high XMH opens and adds XRH, which moves the falling trip to about 4.20 V.
XRT1 VSTIM T1 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ 167 kOhm unit, 2 uA at 4.33 V
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRT5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRT6 T5 T6 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRT7 T6 T7 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRT8 T7 T8 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRT9 T8 T9 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRT10 T9 DIV VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRB1 DIV B1 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRB2 B1 B2 VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRB3 B2 H VSS sky130_fd_pr__res_high_po w=0.69 l=354 $ unit
XRH H VSS VSS sky130_fd_pr__res_high_po w=0.69 l=37 $ 17 kOhm, 0.13 V of hysteresis
XMH H OKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kOhm against XRH

* bias, 0.15 to 0.4 uA from VDD
* Five series devices stand for one long pfet, because the kit's ss model rejects a 20 um one.
XMB1 P1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, sets the current without a reference
XMB2 P2 VSS P1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMB1
XMB3 P3 VSS P2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMB1
XMB4 P4 VSS P3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMB1
XMB5 NB VSS P4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMB1
XMB6 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x the tail, weak inversion

* reference filter
* The bias shares VREF and kicks it by about 1 mV when ON rises. Through the overlap
* capacitance of XM2 that lifted the weakly held O1 0.16 mV above VDD, past the thin-oxide
* limit at VDD 1.98 V.
XRF VREF VRF VSS sky130_fd_pr__res_high_po w=0.69 l=212 $ 100 kOhm
XCF VRF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 20 ns with XRF

* comparator, O1 high when DIV is above VREF
XM1 D1 DIV TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 25, 4 um2 for a few mV of offset
XM2 O1 VRF TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XM4 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XM5 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the bias, 0.04 to 0.1 uA

* VREF present
* With VREF absent XM2 is off and O1 reads VSTIM present at any VSTIM, so OK is also
* gated by VREF above about 0.6 V: a long nfet on VRF against a weak pull-up.
XMP1 Q1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pull-up chain as XMB1
XMP2 Q2 VSS Q1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP1
XMP3 VL VSS Q2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP1
XMV VL VRF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, trips well above zero VREF
XMV1 VLB VL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits the crossing current
XMV2 VLB VL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits the crossing current

* output gates, OKB = not (O1 and VLB)
XMI1 OKB O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits the crossing current
XMI5 OKB VLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits the crossing current
XMI2 OKB O1 NS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ twice XMI1 wide, two in series
XMI6 NS VLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ as XMI2
XMI3 OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input
XMI4 OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the logic input

* wire
Cw_div DIV VSS 20f
.ends
