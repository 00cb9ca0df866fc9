* bias lines from IB, all off while ON is low
.subckt memcell_bias IB ON ONB VBP VDD VSS

* enable
* XRI slows the input edge, so the lightly loaded ONB does not ring past the rails.
XRI ON ONS VSS sky130_fd_pr__res_high_po w=0.69 l=212 ; 100 kOhm, with its own 17 fF a 2 ns input edge
XMI1 ONB ONS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2x the nfet for the weaker pfet
XMI2 ONB ONS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, drives two gates

* NMOS and PMOS lines
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; 10 uA at gm/ID 12, 1.6 uA/um
XMB2 IB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; 10 uA
XMB4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74 ; 10 uA at gm/ID 12, 0.68 uA/um
XMB5 VBP ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* When ON rises, XMB5 lets go of VBP before IB is high enough for XMB3 to conduct, and IB
* rising kicks the floating VBP through XMB3's overlap: 22 mV above VDD with 1.98 V.
XCB VBP VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF, the kick stays under 7 mV; VBP settles in 40 ns
.ends memcell_bias
