* source: cascoded 1:10 PMOS mirror on VSTIM

* The reference is a cascoded diode with XRS between the two gates. Both
* mirror devices sit at the XRS drop (0.4 V at code 15), so they match at
* every code, in triode too.
.subckt source Y IDAC ONH ONHB VSTIM VSS

* reference
XM1 N1 VG VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=149 l=2 ad=43.21 as=43.21 pd=298.58 ps=298.58 $ 75 uA, gm/ID 8 at 0.50 uA/um, gm*ro 77
XM2 VG IDAC N1 VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ 75 uA, gm/ID 13 at 0.4 uA/um, gm*ro 130
XRS VG IDAC VSS sky130_fd_pr__res_high_po w=1 l=15.5 $ 5.3 kOhm, 0.4 V at 75 uA

* output
* Impact ionisation in pfet_g5v0d10v5 is modelled far stronger for L between
* 1.5 and 3 um. XM4 sees up to 4.4 V, so it stays at l=1, and XM3 at l=2
* never sees more than 0.5 V.
XM3 N3 VG VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=149 l=2 m=10 ad=43.21 as=43.21 pd=298.58 ps=298.58 $ ten copies of XM1
XM4 Y IDAC N3 VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 m=10 ad=58 as=58 pd=400.58 ps=400.58 $ ten copies of XM2

* off: both gates to VSTIM
XPG VG ONH VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the 6 pF gate line up in tens of ns
XPC IDAC ONH VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XPG

* wire
Cw_VG VG VSS 100f
Cw_N3 N3 VSS 60f
.ends source
