* bias lines from IB, all off while ON is low
.subckt memcell_bias IB ON ONB VBP VDD VSS

* enable
XMI1 ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NMOS and PMOS lines
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; 10 uA at gm/ID 12, 1.6 uA/um
XMB2 IB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; 10 uA
XMB4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74 ; 10 uA at gm/ID 12, 0.68 uA/um
XMB5 VBP ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends memcell_bias
