* bias: VREF across res_high_po, switched unit currents

.subckt bias VREF ON IBDAC IBMEM IBCMP VDD VSS
Xota FB VREF GATE VDD VSS bias_ota
Xmirror GATE FB ON IBDAC IBMEM IBCMP VDD VSS bias_mirror
.ends bias

* two-stage Miller OTA, NMOS input pair and NMOS second stage
* The OTA takes its bias from VREF through a long NMOS rather than from the
* mirror line. The loop then has no zero-current state and starts by itself,
* and the second stage load does not follow its own output.
.subckt bias_ota INP INN OUT VDD VSS

* bias from VREF
XMB PB INN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ square law, 0.45 to 0.58 uA over corners
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA, gm/ID 12 at 0.7 uA/um
XMPC NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMPB
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA, gm/ID 16 at 0.5 uA/um

* first stage
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail 0.5 uA, copy of XMNB
XM1 N3 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 22 at 0.06 uA/um, VGS near 0.6 V
XM2 N1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM1
XM3 N3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, VSG 1.0 to 1.1 V leaves the pair 0.25 V at 1.62 V
XM4 N1 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM3

* second stage
XM6 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 4 uA, gm/ID 12 at 3 uA/um, N1 near 0.73 V
XM7 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight copies of XMPB, 4 uA

* compensation
* XRz sits a little above 1/gm of XM6, so its zero lands on the second pole
* and the loop rolls off at one pole to the crossover.
XRz OUT NZ VSS sky130_fd_pr__res_high_po w=1 l=80 $ 26 kOhm
XCc NZ N1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, crossover near 3 MHz
.ends bias_ota

* pass device, reference resistor and switched copies
.subckt bias_mirror GATE FB ON IBDAC IBMEM IBCMP VDD VSS

* reference
XMP FB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=1 m=2 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 10 uA, gm/ID 10 at 1.15 uA/um, gm*ro 216
XR FB RM VSS sky130_fd_pr__res_high_po w=1 l=151.5 $ 99.5 kOhm in two segments, 750 uA at code 15 at tt
XR2 RM VSS VSS sky130_fd_pr__res_high_po w=1 l=151.5

* outputs
* The switches are short to keep VTH low. IBDAC sits at 1.31 V, which leaves
* copy and switch only 0.3 V at 1.62 V.
XMD SD GATE VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=1 m=4 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 20 uA, four units, only while ON is high
XSD IBDAC ONB SD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 mV at 20 uA
XMM SM GATE VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=1 m=2 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 10 uA, two units
XSM IBMEM ONB SM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSD
XMC SC GATE VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 5 uA, one unit
XSC IBCMP ONB SC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSD

* enable
* ONB drives thin switches, so it must stay inside the rails. When the switches close, their
* sources fall from VDD onto the outputs and kick ONB through the gate, 53 mV below ground
* with a minimum inverter at VDD 1.98 V. XRON and XCON slow both edges to a few ns, so the
* switches close while ONB is still falling and the kick is absorbed.
XRON ON ONS VSS sky130_fd_pr__res_high_po w=0.69 l=212 $ 100 kOhm, with its own 17 fF a 2 ns input edge
XIN ONB ONS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ONB at ground against the kick
XIP ONB ONS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet for the weaker pfet
XCON ONB VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF against the 7 fF of switch gates

* wire
Cw_GATE GATE VSS 30f
Cw_FB FB VSS 10f
.ends bias_mirror
