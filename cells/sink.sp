* sink: the drawn memory core with its loops, switches, buffers and cascode
.subckt sink X D IB ON COARSE LEAD COARSEI FINEI FRST VDD VSS

* bias and drain regulation
Xbias IB ON ONB VBP VDD VSS memcell_bias
Xreg D CG VBP ONB VDD VSS memcell_regamp
Xcasc X CG D memcell_cascode

* core
Xcore D GC GF1 GF2 IB VDD VSS memcell

* coarse loop
Xcoarse X GC MC COARSE LEAD COARSEI VSS memcell_coarse
Xbufc GC MC MC IB VBP VDD VSS memcell_buffer

* fine loop
Xfine X XS OA OB M1 M2 GF1 GF2 FINEI VSS memcell_fine
Xota XS OA OB FRST IB VBP VDD VSS memcell_ota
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
