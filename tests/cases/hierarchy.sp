* two-level hierarchy for the thin-device flattening test
.subckt inner A B VDD VSS
XM1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inline note
XM2 B A
+ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 HV A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; other note
.ends inner
.subckt outer IN OUT VDD VSS
X1 IN MID VDD VSS inner
X2 MID OUT VDD VSS inner
.ends outer
