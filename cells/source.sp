* source: cascoded 1:10 PMOS mirror on VSTIM

* The reference is a cascoded diode with XRS between the two gates. The
* cascodes run at a tenth of the mirror's current density, so their VSG is
* well below the mirror's, and XM1 and XM3 stay saturated (VSD 0.2 V and
* more) even at code 1, where the XRS drop is only 10 mV.
.subckt source Y IDAC ONH ONHB VSTIM VSS

* reference
XM1 N1 VG VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=75 l=6 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 5 to 75 uA, gm/ID 12 at code 1 to 3.1 at code 15 (tt, l=4 table at 1.5 times the density); long for a high Early voltage
XM2 VG IDAC N1 N1 sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 m=2 ad=58 as=58 pd=400.58 ps=400.58 $ 0.0125 to 0.19 uA/um, gm/ID 20 to 16, gm*ro 155
XRS VG IDAC VSS sky130_fd_pr__res_high_po w=1 l=5 $ 2 kOhm, 0.15 V at 75 uA

* output
* Both cascodes sit in wells of their own, tied to their sources, to avoid
* body effect. Impact-ionisation current in XM4 then flows from N3 and
* reaches Y through XM3, so it adds nothing to the output. Lengths between
* 1.5 and 3 um stay out of the cascodes all the same: the model's impact
* ionisation there would move XM4's VSG by tens of mV.
XM3 N3 VG VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=75 l=6 m=10 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ ten copies of XM1
XM4 Y IDAC N3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 m=20 ad=58 as=58 pd=400.58 ps=400.58 $ ten copies of XM2

* off: both gates to VSTIM
XPG VG ONH VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the 8 pF gate line up in tens of ns
XPC IDAC ONH VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XPG
XPN N3 ONH VSTIM VSTIM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum; holds the XM4 well, which the gate edges would kick above VSTIM

* wire
Cw_VG VG VSS 100f
Cw_N3 N3 VSS 60f
.ends source
