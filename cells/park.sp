* park: the analog channel parked from the core supply while VSTIM or VREF is missing
* The sequencer parks the channel only after its two-flop synchroniser, up to two ticks
* after vstim_ok falls. Until then the DAC kept drawing its current from an IDAC node that
* the source no longer feeds, and pulled it below ground. ON is therefore also gated here
* by OK directly. The shorting switch SS is driven from VSTIM and opens when VSTIM is lost:
* a charged electrode then pulls ELEC below ground as VRET falls, and the thick switches
* on ELEC and X drag parked thin nodes with it. A clamp gated from VDD shorts ELEC to VRET
* once they are below VDD less a thick threshold (about 1 V), which is when that can
* happen; with VRET still near 2.7 V it does not conduct.
.subckt park ON ONL ELEC VRET OK VDD VSS

* ON = ONL and OK
* Thick logic, with XRL and XCP slowing both stages: ONL comes straight from a kit buffer,
* and a thin gate here rang 25 mV past VDD at 1.98 V on its edges. The blocks' own ON
* inverters then see edges of a few ns.
XRL ONL ONS VSS sky130_fd_pr__res_high_po w=0.69 l=212 ; 100 kOhm, with its own 17 fF a 2 ns input edge
XMA1 ONB ONS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ss 1.62 V: 16 uA/um
XMA2 ONB OK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMA1
XMA3 ONB ONS NA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, as strong as XMA1
XMA4 NA OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMA3
XCP ONB VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, ONB moves in about 10 ns
XMA5 ON ONB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds ON at VDD against the kicks of the five blocks
XMA6 ON ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XMA5, at ground

* clamp gate, PARK = not OK
* Thick devices only touch PARK: the clamp's overlap capacitance couples every ELEC edge
* into it, tens of mV below ground.
XMI1 PARK OK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; charges the clamp gate in tens of ns
XMI2 PARK OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the clamp off in operation

* clamp
XMC ELEC PARK VRET VSS sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=8 ad=58 as=58 pd=414.6 ps=414.6 ; about 100 Ohm at a 1.62 V gate, ss

XCON ON VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, halves the overlap kick of XMA5 and XMA6 as ONB moves
Cw_on ON VSS 30f ; wire to the five blocks
.ends park
