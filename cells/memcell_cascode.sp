* memcell_cascode: the thick device between the memory drain and X
.subckt memcell_cascode X CG D
XMK X CG D D sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=39.88 as=39.88 pd=278.2 ps=278.2 ; gm/ID 12 at 890 uA ss, gate 1.22 V there; body on D in an isolated p-well
.ends memcell_cascode
