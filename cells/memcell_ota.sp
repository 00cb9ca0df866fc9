* fine-loop OTA: degenerated NMOS pair into resistor loads, gain near one, against a 0.9 V reference
* While RST is high the tails are swapped for equal currents straight into the loads,
* so both outputs sit at the running common mode whatever the inputs are.
.subckt memcell_ota INP OA OB RST VBN VBP VDD VSS

* reset phase
* RST comes straight from a kit buffer. XRS slows the edge that reaches the inverter, which
* otherwise rang 22 mV past VDD at 1.98 V through its gate-drain overlap.
XRS RST RSTS VSS sky130_fd_pr__res_high_po w=0.69 l=212 ; 100 kOhm, with its own 17 fF a 2 ns input edge
XMI3 RSTB RSTS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2x the nfet for the weaker pfet
XMI4 RSTB RSTS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, drives two switch gates

* reference
XMR1 INN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; 6 uA
XRR1 INN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=149.5 ; 150 kOhm, 0.9 V
XCR1 INN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pair and reset currents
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
Cw_oa OA VSS 10f ; wire
Cw_ob OB VSS 10f ; wire
.ends memcell_ota
