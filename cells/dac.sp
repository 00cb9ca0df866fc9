* dac: 4-bit current-steering DAC with a quarter-scale trim reference output

* Every leg is built from one element: 1.25 uA in nfet_01v8 w=1 l=8
* (gm/ID 6.5, kept low and the gate large for little noise) under a
* nfet_g5v0d10v5 w=2 l=1 cascode (gm/ID 15 at 0.63 uA/um). IDAC bits take 4
* to 32 elements, ITREF bits 1 to 8, and the reference 16. A leg whose bit is
* low dumps its current into VDD, so no cascode source is ever left floating
* to recharge from an output.
.subckt dac IDAC ITREF IB ON C0 C1 C2 C3 VDD VSS

* reference
* The drop across XRD puts the cascode gate about 0.45 V above the mirror
* gate, so the reference element sees the same drain voltage as every leg.
XRD IB QD VSS sky130_fd_pr__res_high_po w=1 l=68.75 $ 22.5 kOhm, 0.45 V at 20 uA
XMRC QD IB RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteen cascode elements
XMR RS QD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sixteen elements, 20 uA, so the leg gates and XCHC charge in time

* hold of the leg gates
* The legs follow the reference for the first microseconds after ON rises and
* then keep their gate and cascode gate voltages for the rest of the pulse.
* Noise of the bias and of the reference is then frozen before the memory
* samples the source, so the sampled and the delivered current share it. Each
* switch sits in a well on its reference-side node, so the only junction on a
* held line has no voltage across it and the line does not droop. The
* sequencer changes the code only while ON is low; XCHC keeps bit edges within
* a pulse, as in the DAC bench, from moving IBH much.
XMHQ QD SAMPLE Q QD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 pF of leg gates follow QD within about 0.1 us; isolated p-well
XMHC IB SAMPLEB IBH IB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ n-well of its own
XDHQ Q SAMPLEB Q QD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XMHQ, takes back its charge
XDHC IBH SAMPLE IBH IB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMHC
XCHC IBH VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, five times the cascode gates

* sampling time from ON
* The delay is fed from VDD rather than from ON: a load on the ON line reaches
* the source through its level shifter.
XMHS NR ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, in series with 600 kOhm
XRH NR ND VSS sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kOhm
XCH VDD ND VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=12 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 7 pF while ND is below the inverter threshold, hold 1.7 to 1.8 us after ON
XMHR ND ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ empties ND as ON falls
XMSN SAMPLE ND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, to limit the current while ND crosses
XMSP SAMPLE ND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMSN
XMBN SAMPLEB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XMBP SAMPLEB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter

* IDAC output cascode
* XMTOP takes most of the IDAC swing (up to 4 V at 5.5 V) so that impact
* ionisation in the leg cascodes stays below 0.05% of the code current.
XMTOP IDAC VDD CM VSS sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 90 uA at gm/ID 12, 1.29 uA/um

* IDAC legs
XMU0 U0 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 4 elements
XMC0 L0 IBH U0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode elements
XMS0 CM C0 L0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output
XMD0 VDD CB0 L0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to VDD while the bit is low, thick
XMU1 U1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 8 elements
XMC1 L1 IBH U1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode elements
XMS1 CM C1 L1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output
XMD1 VDD CB1 L1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to VDD while the bit is low, thick
XMU2 U2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 16 elements
XMC2 L2 IBH U2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode elements
XMS2 CM C2 L2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output
XMD2 VDD CB2 L2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to VDD while the bit is low, thick
XMU3 U3 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 32 elements
XMC3 L3 IBH U3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode elements
XMS3 CM C3 L3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output
XMD3 VDD CB3 L3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to VDD while the bit is low, thick

* ITREF legs
XTU0 V0 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 elements
XTC0 T0 IBH V0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode elements
XTS0 ITREF C0 T0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output
XTD0 VDD CB0 T0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to VDD while the bit is low, thick
XTU1 V1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 2 elements
XTC1 T1 IBH V1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode elements
XTS1 ITREF C1 T1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output
XTD1 VDD CB1 T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to VDD while the bit is low, thick
XTU2 V2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 4 elements
XTC2 T2 IBH V2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode elements
XTS2 ITREF C2 T2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output
XTD2 VDD CB2 T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to VDD while the bit is low, thick
XTU3 V3 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 8 elements
XTC3 T3 IBH V3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode elements
XTS3 ITREF C3 T3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output
XTD3 VDD CB3 T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to VDD while the bit is low, thick

* bit complements for the dump switches
* Thick devices only on CB0 to CB3. The kit buffers on C0 to C3 switch in tens of ps, and
* through its gate-drain overlap a thin inverter here rang 60 mV past VDD at 1.98 V. The
* dump switches are thick too, which also parks each leg a thick threshold below VDD, where
* the cascode gate's rise at ON no longer lifts it past the rail.
XIN0 CB0 C0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 5 dump gates
XIP0 CB0 C0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ss 1.62 V: 16 uA/um, 12 fF in 1.2 ns
XIN1 CB1 C1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 10 dump gates
XIP1 CB1 C1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XIP0, 22 fF
XIN2 CB2 C2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 dump gates
XIP2 CB2 C2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XIP1 for twice the load
XIN3 CB3 C3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 dump gates
XIP3 CB3 C3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XIP2

* enable
* With ON low the bias stops IB and XMOFF grounds the mirror gate, so both
* outputs carry no current whatever the code. Thick, as the bit complements.
* ONB also reaches the thin gates of XMHS and XMHR. Lightly loaded and with ON
* edges straight into the inverter, it rang 35 mV above VDD at 1.98 V (ss, 0 C),
* so XRI slows the input and XCONB holds the output.
XRI ON ONS VSS sky130_fd_pr__res_high_po w=0.69 l=212 $ 100 kOhm, with its own 17 fF a 2 ns input edge
XIN ONB ONS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ONB moves in under 10 ns
XIP ONB ONS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4x the nfet for the weaker pfet
XCONB ONB VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF against 0.4 fF of inverter overlap
XMOFF QD ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ only has to hold QD at 0 V; Q follows through XMHQ

* wire
Cw_CM CM VSS 20f
Cw_Q Q VSS 40f
Cw_IB IB VSS 10f
Cw_IBH IBH VSS 30f
.ends dac
