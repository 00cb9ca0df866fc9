* channel_core: the analog channel with its level shifters, logic inputs as pins
.subckt channel_core VDD VSS VSTIM VREF VRET ELEC
+ ON SX SD SK SA SR SS COARSE FINE FRST LEAD TRIM_ON HALF STROBE
+ C0 C1 C2 C3 T0 T1 T2 T3 T4 CMP VOK

* references and current paths
Xbias VREF ONG IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC ONG C0 C1 C2 C3 VDD VSS dac
Xsource Y IDAC ONH ONHB VSTIM VSS source
Xsink X D IBMEM ONG COARSE LEAD COARSEI FINEI FRST VDD VSS sink
Xtrim D ITREF TRIM_ON HALF T0 T1 T2 T3 T4 VDD VSS trim
Xcmp X VRET CMP STROBE IBCMP ONG ONH ONHB VDD VSTIM VSS comparator
Xsw X Y ELEC VRET GSX GSD GSK GSAB GSR GSS VSTIM VSS outsw
Xrail V25 VSTIM VSS rail25
Xok VOK VREF VSTIM VDD VSS vstim_ok
Xpark ONG ON ELEC VRET VOK VDD VSS park

* level shifters to VSTIM
Xls_on ONG ONH ONHB VDD VSTIM VSS lshift
Xls_sx SX GSX GSXB VDD VSTIM VSS lshift
Xls_sd SD GSD GSDB VDD VSTIM VSS lshift
Xls_sk SK GSK GSKB VDD VSTIM VSS lshift
Xls_sa SA GSA GSAB VDD VSTIM VSS lshift
Xls_sr SR GSR GSRB VDD VSTIM VSS lshift
Xls_ss SS GSS GSSB VDD VSTIM VSS lshift

* level shifters to the 2.5 V rail
Xls_coarse COARSE COARSEI COARSEIB VDD V25 VSS lshift
Xls_fine FINE FINEI FINEIB VDD V25 VSS lshift

* wire
Cw_x X VSS 150f
Cw_y Y VSS 120f
Cw_elec ELEC VSS 100f
Cw_idac IDAC VSS 60f
Cw_itref ITREF VSS 60f
Cw_d D VSS 40f
Cw_ibdac IBDAC VSS 30f
Cw_ibmem IBMEM VSS 30f
Cw_ibcmp IBCMP VSS 30f
Cw_v25 V25 VSS 60f
Cw_onh ONH VSS 60f
Cw_onhb ONHB VSS 60f
Cw_gsx GSX VSS 40f
Cw_gsd GSD VSS 40f
Cw_gsk GSK VSS 40f
Cw_gsab GSAB VSS 40f
Cw_gsr GSR VSS 40f
Cw_gss GSS VSS 40f
Cw_coarsei COARSEI VSS 30f
Cw_finei FINEI VSS 30f
Cw_cmp CMP VSS 20f
Cw_vok VOK VSS 20f
.ends channel_core
