memory cell at a code (15 unless a row sets it): sample, hold and three consecutive samplings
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

* supplies and references
VDD VDD 0 {vdd}
VSTIM VSTIM 0 {vstim}
VSS VSS 0 0
VREFS VREFS 0 1.0
RREF VREFS VREF 1k
* the sink is read at ELEC (a short to 2.7 V) and the source at VRET; VXK reads
* the sink at X while it samples
VEL ELEC 0 2.7
VRT VRET 0 2.7

* controls, three intervals of ticks 0 to 5 and a hold
* Interval 1 holds for 25 ticks; intervals 2 and 3 start 31 and 38 ticks after it.
Vc_on on_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 155.000u {vdd} 155.002u 0 160.000u 0 160.002u {vdd} 190.000u {vdd} 190.002u 0 195.000u 0 195.002u {vdd} 225.000u {vdd} 225.002u 0 226.000u 0)
Vc_coarse coarse_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 20.000u {vdd} 20.002u 0 160.000u 0 160.002u {vdd} 175.000u {vdd} 175.002u 0 195.000u 0 195.002u {vdd} 210.000u {vdd} 210.002u 0 226.000u 0)
Vc_lead lead_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 17.500u {vdd} 17.502u 0 160.000u 0 160.002u {vdd} 172.500u {vdd} 172.502u 0 195.000u 0 195.002u {vdd} 207.500u {vdd} 207.502u 0 226.000u 0)
Vc_frst frst_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 20.000u {vdd} 20.002u 0 160.000u 0 160.002u {vdd} 175.000u {vdd} 175.002u 0 195.000u 0 195.002u {vdd} 210.000u {vdd} 210.002u 0 226.000u 0)
Vc_fine fine_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 27.500u {vdd} 27.502u 0 160.000u 0 160.002u {vdd} 182.500u {vdd} 182.502u 0 195.000u 0 195.002u {vdd} 217.500u {vdd} 217.502u 0 226.000u 0)
Vc_sx sx_l VSS PWL(0.000u 0 5.000u 0 5.002u {vdd} 30.005u {vdd} 30.007u 0 160.000u 0 160.002u {vdd} 185.005u {vdd} 185.007u 0 195.000u 0 195.002u {vdd} 220.005u {vdd} 220.007u 0 226.000u 0)
Vc_sk sk_l VSS PWL(0.000u 0 30.000u 0 30.002u {vdd} 155.000u {vdd} 155.002u 0 185.000u 0 185.002u {vdd} 190.000u {vdd} 190.002u 0 220.000u 0 220.002u {vdd} 225.000u {vdd} 225.002u 0 226.000u 0)
Vc_sd sd_l VSS PWL(0.000u {vdd} 5.000u {vdd} 5.002u 0 30.000u 0 30.002u {vdd} 160.000u {vdd} 160.002u 0 185.000u 0 185.002u {vdd} 195.000u {vdd} 195.002u 0 220.000u 0 220.002u {vdd} 226.000u {vdd})
Vc_sr sr_l VSS PWL(0.000u {vdd} 5.000u {vdd} 5.002u 0 155.000u 0 155.002u {vdd} 160.000u {vdd} 160.002u 0 190.000u 0 190.002u {vdd} 195.000u {vdd} 195.002u 0 225.000u 0 225.002u {vdd} 226.000u {vdd})
.param code=15
Vc_c0 c0_l VSS {vdd * (code - 2 * floor(code / 2))}
Vc_c1 c1_l VSS {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc_c2 c2_l VSS {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc_c3 c3_l VSS {vdd * floor(code / 8)}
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
Xb_c0 c0_l VSS VSS VDD VDD c0 sky130_fd_sc_hd__buf_2
Xb_c1 c1_l VSS VSS VDD VDD c1 sky130_fd_sc_hd__buf_2
Xb_c2 c2_l VSS VSS VDD VDD c2 sky130_fd_sc_hd__buf_2
Xb_c3 c3_l VSS VSS VDD VDD c3 sky130_fd_sc_hd__buf_2
Xb_off off_l VSS VSS VDD VDD off sky130_fd_sc_hd__buf_2

* level shifters and the 2.5 V rail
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

* channel blocks, trim off
Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC on c0 c1 c2 c3 VDD VSS dac
Xsource Y IDAC ONH ONHB VSTIM VSS source
Xmem XK D IBMEM on coarse lead COARSEI FINEI frst VDD VSS sink
VXK X XK 0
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

.control
set num_threads=1
option klu
* the held charge is a fraction of a fC, so the default tolerance moves the held
* current by up to 0.03% from one sampling to the next
option reltol=1e-4
save i(VEL) i(VRT) i(VXK) v(X) v(xmem.OA) v(xmem.OB) v(xmem.xcoarse.XC) v(xmem.XS) v(xmem.xota.INN) v(xmem.GC) v(D)
tran 200n 225u

* coarse hold step on GC, ticks 2.8 to 2.98 against 3.8 to 4.4
meas tran gc_sampled avg v(xmem.GC) from=19u to=19.9u
meas tran gc_held avg v(xmem.GC) from=24u to=27u
let gc_step = (gc_held - gc_sampled) * 1e3

* fine OTA input and output at the fine hold, ticks 4.4 to 4.49
meas tran ota_xs avg v(xmem.XS) from=27u to=27.45u
meas tran ota_ref avg v(xmem.xota.INN) from=27u to=27.45u
meas tran ota_a avg v(xmem.OA) from=27u to=27.45u
meas tran ota_b avg v(xmem.OB) from=27u to=27.45u
let ota_in = (ota_xs - ota_ref) * 1e3
let ota_out = (ota_a - ota_b) * 1e3

* fine settling: from tick 3 until the sink current at X stays within 0.01% of its
* value at the fine hold, interpolated between the raw time points; 7.45 us when it is
* still outside at the hold
meas tran sink_fine avg i(VXK) from=27u to=27.45u
let sink_off = abs(i(VXK) - sink_fine) - 1e-4 * abs(sink_fine)
meas tran sink_off_max max sink_off from=20u to=27.45u
meas tran sink_off_end find sink_off at=27.45u
let settle = 7.45
if sink_off_end <= 0
  let settle = 0
  if sink_off_max > 0
    meas tran settled when sink_off=0 cross=last from=20u to=27.45u
    let settle = (settled - 20u) * 1e6
  end
end
set settle = $&settle
set gc_step = $&gc_step
set ota_in = $&ota_in
set ota_out = $&ota_out

* highest voltage on the thin side of the isolation devices, and on D,
* from the raw time points so that no short peak is missed
let thin = vecmax(v(xmem.xcoarse.XC))
if vecmax(v(xmem.XS)) > thin
  let thin = vecmax(v(xmem.XS))
end
if vecmax(v(xmem.GC)) > thin
  let thin = vecmax(v(xmem.GC))
end
if vecmax(v(D)) > thin
  let thin = vecmax(v(D))
end
set thin = $&thin

linearize i(VEL) i(VRT) v(X) v(xmem.OA) v(xmem.OB)
let sink = -i(VEL)
let source = i(VRT)

* untrimmed error of each sampling: mean over ticks 5.3 to 5.7 at X = 2.7 V
let error_1 = (mean(sink[158,168]) - mean(source[158,168])) / mean(source[158,168]) * 100
let error_2 = (mean(sink[932,942]) - mean(source[932,942])) / mean(source[932,942]) * 100
let error_3 = (mean(sink[1108,1118]) - mean(source[1108,1118])) / mean(source[1108,1118]) * 100

let errors = vector(3)
let errors[0] = error_1
let errors[1] = error_2
let errors[2] = error_3
let error_spread = vecmax(errors) - vecmin(errors)

* droop of the first hold: ticks 5.5 and 29.5, 120 us apart
let droop = (mean(sink[758,768]) - mean(sink[158,168])) / mean(sink[158,168]) * 100

* drift of X and of the OTA output difference over the last half tick before
* the fine hold
let x_drift = (v(X)[136] - v(X)[125]) * 1e3
let ota_drift = (v(xmem.OA)[136] - v(xmem.OB)[136] - v(xmem.OA)[125] + v(xmem.OB)[125]) * 1e3

echo "error_pct = $&error_1"
echo "error_1_pct = $&error_1"
echo "error_2_pct = $&error_2"
echo "error_3_pct = $&error_3"
echo "error_spread_pct = $&error_spread"
echo "droop_pct = $&droop"
echo "fine_settle_us = $settle"
echo "coarse_step_mv = $gc_step"
echo "fine_ota_in_mv = $ota_in"
echo "fine_ota_out_mv = $ota_out"
echo "fine_x_drift_mv = $&x_drift"
echo "fine_ota_drift_mv = $&ota_drift"
echo "thin_max_v = $thin"
.endc
.end
