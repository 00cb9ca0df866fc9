* outsw: output switches on VSTIM with their gate drivers
.subckt outsw X Y ELEC VRET GSX GSD GSK GSAB GSR GSS VSTIM VSS

* switches
XSX Y SXG X VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 40 Ohm at X 1 V, ss 4.5 V
XSD Y SDG VRET VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 175 Ohm at 2.7 V, ss 4.5 V
XSK X SKG ELEC VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ equal to XSX so the cathodic edges match
XSA Y SAG ELEC VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 66 Ohm at ELEC 3.59 V, ss 4.5 V: 60 mV at 890 uA
XSR X SRG VRET VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ resets a few pF in ns, small charge on X
XSS ELEC SSG VRET VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 76 Ohm against the 1 kOhm electrode

* gate drivers
* The NMOS drivers close fast and open slowly, so SK closes before SX opens and SA closes
* before SD opens. The SA driver is balanced, so the anodic width keeps its length.
Xdsx GSX SXG VSTIM VSS outsw_ndrv
Xdsd GSD SDG VSTIM VSS outsw_ndrv
Xdsk GSK SKG VSTIM VSS outsw_ndrv
Xdsr GSR SRG VSTIM VSS outsw_ndrv
Xdss GSS SSG VSTIM VSS outsw_ndrv
Xdsa GSAB SAG VSTIM VSS outsw_pdrv

* wire
Cw_sxg SXG VSS 10f
Cw_skg SKG VSS 10f
Cw_sag SAG VSS 10f
Cw_sdg SDG VSS 10f
Cw_srg SRG VSS 10f
Cw_ssg SSG VSS 10f
.ends

* NMOS switch gate driver, fast rise, slow fall
.subckt outsw_ndrv IN OUT VSTIM VSS
XMP1 M IN VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, delays the opening edge
XMN1 M IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast closing edge
XMP2 OUT M VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ss 4.5 V: 0.5 mA, 0.13 pF gate in 1 ns
XMN2 OUT M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak on purpose, opens about 5 ns late
.ends

* PMOS switch gate driver, balanced
.subckt outsw_pdrv IN OUT VSTIM VSS
XMP1 M IN VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong, the shifter's falling edge is the slower one
XMN1 M IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, evens the two delays
XMP2 OUT M VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.25 pF gate in about 1 ns
XMN2 OUT M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMP2
.ends
