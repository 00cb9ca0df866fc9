* memcell_fine: fine-loop sense device and the storage switches of C_f1 and C_f2
* Thick devices on FINEI: the OTA outputs sit at 0.9 to 1.3 V, which a thin switch
* driven from a 1.62 V core cannot pass at ss. Leakage buffers placed beside it hold
* M1 and M2 at the stored voltages.
.subckt memcell_fine X XS OA OB M1 M2 GF1 GF2 FINEI VSS

* sense
XMS4 X FINEI XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; isolation, drives only a gate
XCS XS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; absorbs the isolation charge when FINEI falls

* storage switches
XMS5 OA FINEI M1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 to 10 kOhm at 0.75 to 1.0 V, small charge
XMS6 M1 FINEI GF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 OB FINEI M2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 M2 FINEI GF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends memcell_fine
