* bias lines from IB, all off while ON is low, VBP held during a pulse
.subckt memcell_bias IB ON ONB VBP VDD VSS

* enable
* XRI slows the input edge, so the lightly loaded ONB does not ring past the rails.
XRI ON ONS VSS sky130_fd_pr__res_high_po w=0.69 l=212 ; 100 kOhm, with its own 17 fF a 2 ns input edge
XMI1 ONB ONS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2x the nfet for the weaker pfet
XMI2 ONB ONS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, drives two gates

* NMOS and PMOS lines
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; 10 uA at gm/ID 12, 1.6 uA/um
XMB2 IB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 VBPD IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 ; 10 uA
XMB4 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74 ; 10 uA at gm/ID 12, 0.68 uA/um
XMB5 VBPD ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; VBP follows through XMHN and XMHP

* hold of the PMOS line
* VBP follows the diode for about 3.5 us after ON rises and is then held for the
* pulse, so the noise of the bias copy and of XMB1, XMB3 and XMB4 no longer
* reaches the regulation amplifier, the fine OTA reference and the buffers
* while the memory samples and plays back. The pair passes VDD while ON is low
* and sits in wells on VBPD, so the held line has no junction with voltage
* across it.
XMHS NR ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, in series with 1.2 MOhm
XRH NR ND VSS sky130_fd_pr__res_high_po w=0.35 l=1200 ; 1.2 MOhm
XCH VDD ND VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=12 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 7 pF while ND is below the inverter threshold
XMHR ND ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; empties ND as ON falls
XMSN SAMPLE ND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, to limit the current while ND crosses
XMSP SAMPLE ND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XMSN
XMBN SAMPLEB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum inverter
XMBP SAMPLEB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum inverter
XMHN VBPD SAMPLE VBP VBPD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VGS 1.1 V while sampling; isolated p-well
XMHP VBPD SAMPLEB VBP VBPD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes VBP to VDD while ON is low; n-well on VBPD
XCHP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF beside the 0.2 pF of PMOS gates on the line
.ends memcell_bias
