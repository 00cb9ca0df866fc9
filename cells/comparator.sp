* comparator: thick preamplifier on VSTIM, StrongARM and SR latch on VDD
.subckt comparator INP INN OUT CLK IB ON ONH ONHB VDD VSTIM VSS

* bias, 5 uA in, 10 uA tail
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 15 at 5 uA, IB near 0.85 V
XMB2 PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XMB1
XMB3 IB ONHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off while ON is low
XMP1 PB PB VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 8 at 5 uA, 0.5 uA/um
XMP2 PB ONH VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the tail gate at VSTIM while off
XMP3 TAIL PB VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMP1

* preamplifier
* The pair sits in its own well on TAIL and its loads go to VSS, so the outputs stay near
* 2 I R = 1.5 V or below for any input from 0 to VSTIM. A fast swing of X dumps the TAIL
* well charge into one load, so XMK1 and XMK2 clamp the latch inputs.
XMI1 VN INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 15 at 5 uA: 0.26 uA/um
XMI2 VP INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMI1
XRL1 VN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=318 $ 150 kOhm, 0.75 V common mode at 5 uA
XRL2 VP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=318 $ as XRL1
XMK1 VN VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 mA at 1.5 V, 0.3 uA at the 0.75 V common mode
XMK2 VP VP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMK1

* Everything below runs on VDD but is built from g5v0d10v5 devices. With VDD at 1.98 V a
* thin device would fail the 1.98 V stress limit on any overshoot, and a clocked latch
* kicks its floating nodes 0.1 to 0.2 V past the rails on every strobe.

* clock gated by ON
XMC1 CKN CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XMC2 CKN ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XMC3 CKN CLK CM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XMC4 CM ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XMC5 CK CKN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ss 1.62 V: 16 uA/um, 12 fF of latch clock in 0.3 ns
XMC6 CK CKN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ss 1.62 V: 67 uA/um

* StrongARM latch
XML1 DP VP S VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 14 to 20 at the 0.75 V common mode, 0.04 to 1.5 uA/um
XML2 DN VN S VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XML1
XML3 S CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, a switch well above the pair current
XML4 QN QP DP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XML5 QP QN DN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XML6 QN QP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, 2x for the weaker pfet
XML7 QP QN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, 2x for the weaker pfet
XML8 QN CK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XML9 QP CK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XML10 DP CK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XML11 DN CK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge

* equal loads on the latch outputs
* The SR latch loads its inputs according to its state, which gave half a millivolt of
* hysteresis at X; both inverters start every decision from the same state.
XMR1 SN QN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4x the nfet for the weaker pfet
XMR2 SN QN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMR3 SP QP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4x the nfet for the weaker pfet
XMR4 SP QP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* SR latch, SN high sets
XMS1 Q SP PQ VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 5x the nfet
XMS2 PQ QB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 5x the nfet
XMS3 Q SP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum NOR
XMS4 Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum NOR
XMS5 QB SN PB2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 5x the nfet
XMS6 PB2 Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 5x the nfet
XMS7 QB SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum NOR
XMS8 QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum NOR

* output buffer and filter
* OUT drives thin gates of the logic. The input edge of any inverter couples into its
* output through the gate-drain overlap and pushes it past the rail it starts from, here
* by 7 mV at ff. Two RC sections after the last inverter shrink that to microvolts and
* add about 0.1 us of delay, which the strobe-to-read time of half a tick allows.
XMO1 OB Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4x the nfet for the weaker pfet
XMO2 OB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMO3 OD OB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4x the nfet for the weaker pfet
XMO4 OD OB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XRO1 OD OF VSS sky130_fd_pr__res_high_po w=0.69 l=425 $ 200 kOhm
XCO1 OF VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, 26 ns with XRO1
XRO2 OF OUT VSS sky130_fd_pr__res_high_po w=0.69 l=425 $ 200 kOhm
XCO2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, with the wire and the logic input 15 ns

* wire
Cw_vp VP VSS 10f
Cw_vn VN VSS 10f
Cw_tail TAIL VSS 10f
.ends
