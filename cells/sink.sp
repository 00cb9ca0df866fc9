* sink: the drawn memory core with its loops, switches, buffers and cascode
.subckt sink X D IB ON COARSE LEAD COARSEI FINEI FRST VDD VSS

* bias and drain regulation
Xbias IB ON ONB VBP VDD VSS memcell_bias
Xreg D CG VBP ONB VDD VSS memcell_regamp
Xcasc X CG D memcell_cascode

* core
Xcore D GC GF1 GF2 IB VDD VSS memcell

* coarse loop
Xcoarse X GC MC COARSE LEAD COARSEI VDD VSS memcell_coarse
Xbufc GC MC MC IB VBP VDD VSS memcell_buffer

* fine loop
Xfine X XS OA OB M1 M2 GF1 GF2 FINEI VSS memcell_fine
Xota XS OA OB FRST IB VBP VDD VSS memcell_ota

* OTA input held at VDD while the channel is parked
* With VSTIM lost and VDD present, X follows the electrode below ground and XS would
* follow it through the open isolation device, putting VDD plus 0.4 V across XM1 of the
* OTA. A weak pull-up holds XS while ON is low; FINE closes half a tick after ON rises.
XMXS XS ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, long, little charge on XS
Xbuf1 GF1 M1 M1 IB VBP VDD VSS memcell_buffer
Xbuf2 GF2 M2 M2 IB VBP VDD VSS memcell_buffer

* wire
Cw_d D VSS 40f ; wire
Cw_x X VSS 20f ; wire
Cw_gc GC VSS 10f ; wire
Cw_cg CG VSS 10f ; wire
Cw_ib IB VSS 20f ; wire
Cw_vbp VBP VSS 20f ; wire
Cw_gf1 GF1 VSS 10f ; wire
Cw_gf2 GF2 VSS 10f ; wire
.ends sink
