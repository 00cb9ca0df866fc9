* outsw with its level shifters: edge order, phase widths, on-resistance, leakage
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/lshift.sp
.include $ROOT/cells/outsw.sp

* supplies, return electrode
VDD vdd 0 {vdd}
VST vstim 0 {vstim}
VRT vret 0 2.7

* logic: ticks 5, 25, 29 and 49 at 0.3, 0.8, 0.9 and 1.4 us (phases cut to 0.5 us)
VSX psx 0 PWL(0 0 0.1u 0 0.101u {vdd} 0.3u {vdd} 0.301u 0)
VSK psk 0 PWL(0 0 0.3u 0 0.301u {vdd} 0.8u {vdd} 0.801u 0)
VSD psd 0 PWL(0 0 0.8u 0 0.801u {vdd} 0.9u {vdd} 0.901u 0)
VSA psa 0 PWL(0 0 0.9u 0 0.901u {vdd} 1.4u {vdd} 1.401u 0)
VSR psr 0 PWL(0 {vdd} 0.05u {vdd} 0.051u 0 1.4u 0 1.401u {vdd})
VSS pss 0 PWL(0 {vdd} 0.05u {vdd} 0.051u 0 1.4u 0 1.401u {vdd})
XBX psx 0 0 vdd vdd sx sky130_fd_sc_hd__buf_2
XBK psk 0 0 vdd vdd sk sky130_fd_sc_hd__buf_2
XBD psd 0 0 vdd vdd sd sky130_fd_sc_hd__buf_2
XBA psa 0 0 vdd vdd sa sky130_fd_sc_hd__buf_2
XBR psr 0 0 vdd vdd sr sky130_fd_sc_hd__buf_2
XBS pss 0 0 vdd vdd ss sky130_fd_sc_hd__buf_2

* level shifters as in the channel
XLX sx gsx gsxb vdd vstim 0 lshift
XLK sk gsk gskb vdd vstim 0 lshift
XLD sd gsd gsdb vdd vstim 0 lshift
XLA sa gsa gsab vdd vstim 0 lshift
XLR sr gsr gsrb vdd vstim 0 lshift
XLS ss gss gssb vdd vstim 0 lshift
Cw_gsx gsx 0 40f
Cw_gsk gsk 0 40f
Cw_gsd gsd 0 40f
Cw_gsab gsab 0 40f
Cw_gsr gsr 0 40f
Cw_gss gss 0 40f

* switches with source and sink stand-ins (750 uA mirrors) and the electrode model
XSW x y elec vret gsx gsd gsk gsab gsr gss vstim 0 outsw
IRP rp 0 750u
XMRP rp rp vstim vstim sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSP y rp vstim vstim sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
IRN vstim rn 750u
XMRN rn rn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSN x rn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cx x 0 2p
RE elec ee 1k
CE ee vret 100n
Cw_x x 0 150f
Cw_y y 0 120f
Cw_elec elec 0 100f

* static copies for on-resistance (890 uA, worst node voltages) and leakage
XRA ea ya ea vret 0 0 0 0 0 0 vstim 0 outsw
IA 0 ya 890u
VA ea 0 3.59
XRK xk ek ek vret 0 0 vstim vstim 0 0 vstim 0 outsw
IK xk 0 890u
VK ek 0 0.92
XRD yd yd yd vret 0 vstim 0 vstim 0 0 vstim 0 outsw
ID 0 yd 890u
XRX xx yx xx vret vstim 0 0 vstim 0 0 vstim 0 outsw
IX 0 yx 890u
VX xx 0 0.7
XRS es es es vret 0 0 0 vstim 0 vstim vstim 0 outsw
IS 0 es 1m
XLK1 xl yl el vret 0 0 0 vstim 0 0 vstim 0 outsw
VXL xl 0 0.7
VYL yl 0 3.6
VEL el 0 0.92

.control
set num_threads=1
save v(x) v(y) v(sx) v(sk) v(sd) v(sa) v(xsw.sxg) v(xsw.skg) v(xsw.sdg) v(xsw.sag) v(ya) v(xk) v(yd) v(yx) v(es) i(VXL) i(VEL) v(vstim)

* on-resistance and off leakage
op
let ron_sa = (v(ya)-3.59)/890u
let ron_sk = (0.92-v(xk))/890u
let ron_sd = (v(yd)-2.7)/890u
let ron_sx = (v(yx)-0.7)/890u
let ron_ss = (v(es)-2.7)/1m
* leakage of every open switch into X (at 0.7 V) and ELEC (at 0.92 V), magnitude
let leak_x_na = abs(i(VXL))*1e9
let leak_elec_na = abs(i(VEL))*1e9
print ron_sa ron_sk ron_sd ron_sx ron_ss leak_x_na leak_elec_na

option method=gear
tran 0.5n 1.6u
meas tran vst find v(vstim) at=10n
let vh = vst/2
let vl = 0.9
* logic edges at the level-shifter inputs
meas tran t5 when v(sk)=vl rise=1
meas tran t25 when v(sk)=vl fall=1
meas tran t29 when v(sa)=vl rise=1
meas tran t49 when v(sa)=vl fall=1
* switch gate edges at half VSTIM
meas tran sk_on when v(xsw.skg)=vh rise=1
meas tran sx_off when v(xsw.sxg)=vh fall=1
meas tran sk_off when v(xsw.skg)=vh fall=1
meas tran sa_on when v(xsw.sag)=vh fall=1
meas tran sd_off when v(xsw.sdg)=vh fall=1
meas tran sa_off when v(xsw.sag)=vh rise=1
* delays from the logic edge
let sk_close_ns = (sk_on-t5)*1e9
let sx_open_ns = (sx_off-t5)*1e9
let sk_open_ns = (sk_off-t25)*1e9
let sa_close_ns = (sa_on-t29)*1e9
let sd_open_ns = (sd_off-t29)*1e9
let sa_open_ns = (sa_off-t49)*1e9
* make before break: positive when the closing switch leads
let mbb_sk_ns = sx_open_ns - sk_close_ns
let mbb_sa_ns = sd_open_ns - sa_close_ns
* cathodic (SX open to SK open) minus anodic (SA close to SA open)
let width_diff_ns = ((sk_off-sx_off) - (sa_off-sa_on) - ((t25-t5) - (t49-t29)))*1e9
* Y above and X below their settled values right after ticks 29 and 5: near zero
* unless both switches were open at once
meas tran y29 find v(y) at=0.95u
meas tran ymax max v(y) from=0.9u to=0.95u
let y_over_mv = (ymax-y29)*1000
meas tran x5 find v(x) at=0.35u
meas tran xmin min v(x) from=0.3u to=0.35u
let x_under_mv = (x5-xmin)*1000
print y_over_mv x_under_mv
print sk_close_ns sx_open_ns sk_open_ns sa_close_ns sd_open_ns sa_open_ns mbb_sk_ns mbb_sa_ns width_diff_ns
.endc
.end
