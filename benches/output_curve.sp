output current of the source and of the sink against the electrode voltage, code 15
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
.option reltol=1e-4

* supplies and references
VDD VDD 0 {vdd}
VSTIM VSTIM 0 {vstim}
VSS VSS 0 0
VREFS VREFS 0 1.0
RREF VREFS VREF 1k
VRT VRET 0 2.7

* electrode voltage: 2.7 V while the sink samples, then 0.1 V to 4.5 V at 73 mV/us
* for both halves
VEL ELEC 0 PWL(0 2.7 30u 2.7 32u 0.1 92u 4.5)
VES ELECS 0 PWL(0 2.7 30u 2.7 32u 0.1 92u 4.5)

* sink half: sample over ticks 0 to 5 at X = VRET through the source, then SK
Vc_on on_l VSS PWL(0 0 5u 0 5.002u {vdd})
Vc_coarse coarse_l VSS PWL(0 0 5u 0 5.002u {vdd} 20u {vdd} 20.002u 0)
Vc_lead lead_l VSS PWL(0 0 5u 0 5.002u {vdd} 17.5u {vdd} 17.502u 0)
Vc_frst frst_l VSS PWL(0 0 5u 0 5.002u {vdd} 20u {vdd} 20.002u 0)
Vc_fine fine_l VSS PWL(0 0 5u 0 5.002u {vdd} 27.5u {vdd} 27.502u 0)
Vc_sx sx_l VSS PWL(0 0 5u 0 5.002u {vdd} 30.005u {vdd} 30.007u 0)
Vc_sk sk_l VSS PWL(0 0 30u 0 30.002u {vdd})
Vc_sd sd_l VSS PWL(0 {vdd} 5u {vdd} 5.002u 0 30u 0 30.002u {vdd})
Vc_sr sr_l VSS PWL(0 {vdd} 5u {vdd} 5.002u 0)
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
Xb_code code_l VSS VSS VDD VDD code sky130_fd_sc_hd__buf_2
Xb_off off_l VSS VSS VDD VDD off sky130_fd_sc_hd__buf_2

Xrail V25 VSTIM VSS rail25
Xls_onh on ONH ONHB VDD VSTIM VSS lshift
Xls_gsx sx GSX GSXB VDD VSTIM VSS lshift
Xls_gsd sd GSD GSDB VDD VSTIM VSS lshift
Xls_gsk sk GSK GSKB VDD VSTIM VSS lshift
Xls_gsa off GSA GSAB VDD VSTIM VSS lshift
Xls_gsr sr GSR GSRB VDD VSTIM VSS lshift
Xls_gss off GSS GSSB VDD VSTIM VSS lshift
Xls_coarsei coarse COARSEI COARSEIB VDD V25 VSS lshift
Xls_finei fine FINEI FINEIB VDD V25 VSS lshift

Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC on code code code code VDD VSS dac
Xsource Y IDAC ONH ONHB VSTIM VSS source
Xmem X D IBMEM on coarse lead COARSEI FINEI frst VDD VSS sink
Xtrim D ITREF off off off off off off off VDD VSS trim
Xsw X Y ELEC VRET GSX GSD GSK GSAB GSR GSS VSTIM VSS outsw
Xcmp X VRET CMP off IBCMP on ONH ONHB VDD VSTIM VSS comparator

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

* source half: its own bias and DAC, SA closed into the swept electrode from 1 us
Vs_on on_l_s VSS PWL(0 0 1u 0 1.002u {vdd})
Xbs_on on_l_s VSS VSS VDD VDD on_s sky130_fd_sc_hd__buf_2
Xlss_on on_s ONHS ONHBS VDD VSTIM VSS lshift
Xlss_sa on_s GSAS GSABS VDD VSTIM VSS lshift
Xlss_sd off GSDS GSDBS VDD VSTIM VSS lshift
Xbias_s VREF on_s IBDACS IBMEMS IBCMPS VDD VSS bias
Xdac_s IDACS ITREFS IBDACS on_s code code code code VDD VSS dac
Xsource_s YS IDACS ONHS ONHBS VSTIM VSS source
Xsw_s XS YS ELECS VRET VSS GSDS VSS GSABS VSS VSS VSTIM VSS outsw
XTS ITREFS ITREFS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLMS IBMEMS IBMEMS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCS IBCMPS IBCMPS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_xs XS VSS 150f
Cw_ys YS VSS 120f
Cw_elecs ELECS VSS 100f
Cw_idacs IDACS VSS 60f

.control
set num_threads=1
option klu
save v(ELEC) i(VEL) i(VES)
tran 200n 92u

* both currents as their magnitude, each against its value at 2.7 V on the ramp
linearize v(ELEC) i(VEL) i(VES)
let sink = -i(VEL)
let source = i(VES)
meas tran t27 when v(ELEC)=2.7 rise=1 from=32u
meas tran sink27 find sink at=t27
meas tran source27 find source at=t27
let sink_rel = (sink / sink27 - 1) * 100
let source_rel = (source / source27 - 1) * 100
wrdata curve.txt v(ELEC) sink source

* compliance: lowest electrode voltage down to which the sink stays within 0.25% of its
* value at 2.7 V, and highest up to which the source does; a ramp end counts as found
let v = v(ELEC)
let first = 0
while time[first] < 32.2u
  let first = first + 1
end
let n27 = first
while v[n27] < 2.7
  let n27 = n27 + 1
end
let n = n27
while n > first
  if abs(sink_rel[n - 1]) > 0.25
    break
  end
  let n = n - 1
end
let sink_compliance_v = v[n]
let n = n27
let last = length(v) - 1
while n < last
  if abs(source_rel[n + 1]) > 0.25
    break
  end
  let n = n + 1
end
let source_compliance_v = v[n]
let sink_ua = sink27 * 1e6
let source_ua = source27 * 1e6
echo "sink_27_ua = $&sink_ua"
echo "source_27_ua = $&source_ua"
echo "sink_compliance_v = $&sink_compliance_v"
echo "source_compliance_v = $&source_compliance_v"
.endc
.end
