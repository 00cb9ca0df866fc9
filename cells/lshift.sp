* lshift: VDD logic to VHI level shifter, powers up with OUT low
.subckt lshift IN OUT OUTB VDD VHI VSS

* input inverter
* Thick devices on VDD: a thin inverter here was kicked 16 mV past the rails by the fast
* edges of the logic driving IN, which at VDD 1.98 V breaks the thin-oxide limit.
XMPI INB IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ss 1.62 V: 16 uA/um, 4x the nfet for even edges
XMNI INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ss 1.62 V: 67 uA/um, 8 um of thick gate in 0.2 ns

* footed pull-downs
* The feet cut both pull-downs while VDD is absent. A logic output on a dead core floats
* up a few hundred mV, and at 70 C that alone would decide the latch at power-up.
XMN1 A IN F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ss 1.62 V: 67 uA/um, stack overpowers XMP1 down to VDD 1.3 V
XMF1 F1 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMN1
XMN2 B INB F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMN1
XMF2 F2 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMN1

* latch, skewed toward A high
XMP1 A B VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ss 5.5 V: about 60 uA, weak enough to lose the fight
XMP2 B A VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMP1
XMN3 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds B low with VDD off, 5x the leak of XMN4
XMN4 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper
XCA A VHI sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, lifts A on a fast VHI ramp

* output inverters
XMPO OUT A VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ss 2.3 V: 52 uA/um, 2 pF in 25 ns on the 2.5 V rail
XMNO OUT A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ss 2.3 V: 160 uA/um, matches XMPO
XMPOB OUTB B VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMPO
XMNOB OUTB B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMNO
.ends
