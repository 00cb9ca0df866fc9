source and sink at code 15 into the electrode and into a short to 2.7 V
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bias.sp
.include $ROOT/cells/dac.sp
.include $ROOT/cells/source.sp
.include $ROOT/cells/sink.sp
.include $ROOT/cells/trim.sp
.include $ROOT/cells/outsw.sp
.include $ROOT/cells/comparator.sp
.include $ROOT/cells/rail25.sp
.include $ROOT/cells/lshift.sp
.option method=gear

* sink half: supplies and references
VDD VDD 0 {vdd}
VSTIM VSTIM 0 {vstim}
VSS VSS 0 0
VREFS VREFS 0 1.0
RREF VREFS VREF 1k
VRT VRET 0 2.7

* electrode, discharged by SS before the interval; the second run makes it
* a short to 2.7 V
RE ELEC EN 1k
CE EN ER 100n
VRE ER 0 2.7

* controls: sample over ticks 0 to 5, then SK from tick 5 to 25
Vc_on on_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 132.500u {vdd} 132.502u 0 136.000u 0)
Vc_coarse coarse_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 20.000u {vdd} 20.002u 0 136.000u 0)
Vc_lead lead_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 17.500u {vdd} 17.502u 0 136.000u 0)
Vc_frst frst_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 20.000u {vdd} 20.002u 0 136.000u 0)
Vc_fine fine_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 27.500u {vdd} 27.502u 0 136.000u 0)
Vc_sx sx_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 30.005u {vdd} 30.007u 0 136.000u 0)
Vc_sk sk_l VSS PWL(0.000u 0 30.000u 0 30.002u {vdd} 130.000u {vdd} 130.002u 0 136.000u 0)
Vc_sd sd_l VSS PWL(0.000u {vdd} 5.000u {vdd} 5.002u 0 30.000u 0 30.002u {vdd} 136.000u {vdd})
Vc_sr sr_l VSS PWL(0.000u {vdd} 5.000u {vdd} 5.002u 0 132.500u 0 132.502u {vdd} 136.000u {vdd})
Vc_ss ss_l VSS PWL(0.000u {vdd} 5.000u {vdd} 5.002u 0 132.500u 0 132.502u {vdd} 136.000u {vdd})
Vc_code code_l VSS {vdd}
Vc_off off_l VSS 0
Xb_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
Xb_coarse coarse_l VSS VSS VDD VDD coarse sky130_fd_sc_hd__buf_2
Xb_lead lead_l VSS VSS VDD VDD lead sky130_fd_sc_hd__buf_2
Xb_frst frst_l VSS VSS VDD VDD frst sky130_fd_sc_hd__buf_2
Xb_fine fine_l VSS VSS VDD VDD fine sky130_fd_sc_hd__buf_2
Xb_sx sx_l VSS VSS VDD VDD sx sky130_fd_sc_hd__buf_2
Xb_sk sk_l VSS VSS VDD VDD sk sky130_fd_sc_hd__buf_2
Xb_sd sd_l VSS VSS VDD VDD sd sky130_fd_sc_hd__buf_2
Xb_sr sr_l VSS VSS VDD VDD sr sky130_fd_sc_hd__buf_2
Xb_ss ss_l VSS VSS VDD VDD ss sky130_fd_sc_hd__buf_2
Xb_code code_l VSS VSS VDD VDD code sky130_fd_sc_hd__buf_2
Xb_off off_l VSS VSS VDD VDD off sky130_fd_sc_hd__buf_2

* level shifters and the 2.5 V rail
Xrail V25 VSTIM VSS rail25
Xls_onh on ONH ONHB VDD VSTIM VSS lshift
Xls_gsx sx GSX GSXB VDD VSTIM VSS lshift
Xls_gsd sd GSD GSDB VDD VSTIM VSS lshift
Xls_gsk sk GSK GSKB VDD VSTIM VSS lshift
Xls_gsa off GSA GSAB VDD VSTIM VSS lshift
Xls_gsr sr GSR GSRB VDD VSTIM VSS lshift
Xls_gss ss GSS GSSB VDD VSTIM VSS lshift
Xls_coarsei coarse COARSEI COARSEIB VDD V25 VSS lshift
Xls_finei fine FINEI FINEIB VDD V25 VSS lshift

* channel blocks, trim off
Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC on code code code code VDD VSS dac
Xsource Y IDAC ONH ONHB VSTIM VSS source
Xmem X D IBMEM on coarse lead COARSEI FINEI frst VDD VSS sink
Xtrim D ITREF off off off off off off off VDD VSS trim
Xsw X Y ELEC VRET GSX GSD GSK GSAB GSR GSS VSTIM VSS outsw
Xcmp X VRET CMP off IBCMP on ONH ONHB VDD VSTIM VSS comparator

* wire
Cw_x X VSS 150f
Cw_y Y VSS 120f
Cw_elec ELEC VSS 100f
Cw_idac IDAC VSS 60f
Cw_itref ITREF VSS 60f
Cw_d D VSS 40f
Cw_ibdac IBDAC VSS 30f
Cw_ibmem IBMEM VSS 30f
Cw_v25 V25 VSS 60f
Cw_onh ONH VSS 60f
Cw_onhb ONHB VSS 60f


* source half: each copy returns into its own 2.7 V source
VRETE_src RETE 0 2.7
VRETS_src RETS 0 2.7

* ON from 1 us; at 10 us SA closes and SD opens (anodic phase start)
VON_src on_l_src VSS PWL(0 0 1u 0 1.002u {vdd})
VSA_src sa_l_src VSS PWL(0 0 10u 0 10.002u {vdd})
VSD_src sd_l_src VSS PWL(0 {vdd} 10u {vdd} 10.002u 0)
Xb_on_src on_l_src VSS VSS VDD VDD on_src sky130_fd_sc_hd__buf_2
Xb_sa_src sa_l_src VSS VSS VDD VDD sa_src sky130_fd_sc_hd__buf_2
Xb_sd_src sd_l_src VSS VSS VDD VDD sd_src sky130_fd_sc_hd__buf_2
Xb_code_src VDD VSS VSS VDD VDD code_src sky130_fd_sc_hd__buf_2

* copy E: into the electrode, 1 kOhm and 100 nF left at -0.75 V
XlsE_on_src on_src ONHE ONHBE VDD VSTIM VSS lshift
XlsE_sa_src sa_src GSAE GSABE VDD VSTIM VSS lshift
XlsE_sd_src sd_src GSDE GSDBE VDD VSTIM VSS lshift
XbiasE_src VREF on_src IBDACE IBMEME IBCMPE VDD VSS bias
XdacE_src IDACE ITREFE IBDACE on_src code_src code_src code_src code_src VDD VSS dac
XsourceE_src YE IDACE ONHE ONHBE VSTIM VSS source
XswE_src XE YE ELECE RETE VSS GSDE VSS GSABE VSS VSS VSTIM VSS outsw
RELEC_src ELECE EC 1k
CELEC_src EC RETE 100n
.ic v(EC)=1.95

* copy S: ELEC shorted to the return
XlsS_on_src on_src ONHS ONHBS VDD VSTIM VSS lshift
XlsS_sa_src sa_src GSAS GSABS VDD VSTIM VSS lshift
XlsS_sd_src sd_src GSDS GSDBS VDD VSTIM VSS lshift
XbiasS_src VREF on_src IBDACS IBMEMS IBCMPS VDD VSS bias
XdacS_src IDACS ITREFS IBDACS on_src code_src code_src code_src code_src VDD VSS dac
XsourceS_src YS IDACS ONHS ONHBS VSTIM VSS source
XswS_src XS YS RETS RETS VSS GSDS VSS GSABS VSS VSS VSTIM VSS outsw

* loads and wires of both copies
XTRE_src ITREFE ITREFE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTRS_src ITREFS ITREFS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLME_src IBMEME IBMEME VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLMS_src IBMEMS IBMEMS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCE_src IBCMPE IBCMPE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCS_src IBCMPS IBCMPS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_xe_src XE VSS 150f
Cw_xs_src XS VSS 150f
Cw_ye_src YE VSS 120f
Cw_ys_src YS VSS 120f
Cw_elece_src ELECE VSS 100f
Cw_idace_src IDACE VSS 60f
Cw_idacs_src IDACS VSS 60f


* A looser tolerance moves the held current by up to 0.03% when X jumps at tick 5.
* A tighter one loses the operating point, and with it the .ic on the electrode.
.option reltol=1e-4 itl1=500

.control
set num_threads=1
option klu
save i(VRE) v(ELEC) i(VRETE_src) i(VRETS_src) v(EC)

* first run: the sink into the electrode, the two source copies
tran 200n 135u
meas tran cap_start find v(EC) at=0
set cap_start = $&cap_start
linearize i(VRE) v(ELEC) i(VRETE_src) i(VRETS_src)
let electrode = -mean(i(VRE)[150,650])
let elec_low = vecmin(v(ELEC)[150,650])
meas tran ie avg i(VRETE_src) from=10u to=110u
meas tran is avg i(VRETS_src) from=10u to=110u
set plot_e = $curplot

* second run: the sink into a short
alter RE r = 1m
alter CE c = 1
tran 200n 135u
linearize i(VRE)
let short = -mean(i(VRE)[150,650])

* mean currents over a 100 us phase, into the electrode against into the short
let sink_load_pct = ({$plot_e}.electrode - short) / short * 100
let sink_electrode_ua = {$plot_e}.electrode * 1e6
let sink_short_ua = short * 1e6
let elec_min_v = {$plot_e}.elec_low
let source_load_pct = ({$plot_e}.ie - {$plot_e}.is) / {$plot_e}.is * 100
let source_electrode_ua = {$plot_e}.ie * 1e6
let source_short_ua = {$plot_e}.is * 1e6
echo "sink_load_pct = $&sink_load_pct"
echo "sink_electrode_ua = $&sink_electrode_ua"
echo "sink_short_ua = $&sink_short_ua"
echo "elec_min_v = $&elec_min_v"
* a lost operating point drops the .ic on the electrode: print no source figure then
let cap_start_v = $cap_start - 2.7
echo "cap_start_v = $&cap_start_v"
if abs(cap_start_v + 0.75) < 0.01
  echo "source_load_pct = $&source_load_pct"
end
echo "source_electrode_ua = $&source_electrode_ua"
echo "source_short_ua = $&source_short_ua"
.endc
.end
