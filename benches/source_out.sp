source output current against Y at codes 15, 2 and 1
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bias.sp
.include $ROOT/cells/dac.sp
.include $ROOT/cells/source.sp
.include $ROOT/cells/lshift.sp

* supplies and references
VDD VDD 0 {vdd}
VSTIM VSTIM 0 {vstim}
VSS VSS 0 0
VREFS VREFS 0 1.0
RREF VREFS VREF 1k

* ON and the code bits held by buffers from static levels
VON on_l VSS {vdd}
VC0 c0_l VSS {vdd}
VC1 c1_l VSS {vdd}
VC2 c2_l VSS {vdd}
VC3 c3_l VSS {vdd}
Xb_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
Xb_c0 c0_l VSS VSS VDD VDD c0 sky130_fd_sc_hd__buf_2
Xb_c1 c1_l VSS VSS VDD VDD c1 sky130_fd_sc_hd__buf_2
Xb_c2 c2_l VSS VSS VDD VDD c2 sky130_fd_sc_hd__buf_2
Xb_c3 c3_l VSS VSS VDD VDD c3 sky130_fd_sc_hd__buf_2
Xls_on on ONH ONHB VDD VSTIM VSS lshift

* chain; Y swept by the bench return VY
Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDACD ITREF IBDAC on c0 c1 c2 c3 VDD VSS dac
VIDAC IDAC IDACD 0
Xsource Y IDAC ONH ONHB VSTIM VSS source
VY Y 0 2.7
XTR ITREF ITREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLM IBMEM IBMEM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC IBCMP IBCMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_idac IDAC VSS 60f
Cw_ibdac IBDAC VSS 30f

.control
set num_threads=1
save i(VY) i(VIDAC) v(Y) v(VSTIM) v(VDD)

* Each code: current out of Y at 2.7, 0.9 and 3.6 V, output resistance at
* 2.7 V and its least value over Y = 0.7 to 3.6 V, and the ratio error
* against ten times IDAC, the largest of the three Y values

dc VY 0.5 4.0 0.1
let iy = i(VY)
let rout = -1/deriv(i(VY))
meas dc i27 find iy at=2.7
meas dc i09 find iy at=0.9
meas dc i36 find iy at=3.6
meas dc r27 find rout at=2.7
meas dc rmin min rout from=0.7 to=3.6
meas dc vstim find v(VSTIM) at=2.7
meas dc vddv find v(VDD) at=2.7
meas dc d27 find i(VIDAC) at=2.7
meas dc d09 find i(VIDAC) at=0.9
meas dc d36 find i(VIDAC) at=3.6
let ratio = (i27 / (10 * d27) - 1) * 100
let e09 = (i09 / (10 * d09) - 1) * 100
let e36 = (i36 / (10 * d36) - 1) * 100
if abs(e09) > abs(ratio)
  let ratio = e09
end
if abs(e36) > abs(ratio)
  let ratio = e36
end
let src_ratio_c15_pct = ratio
let i15_27_ua = i27 * 1e6
let i15_09_ua = i09 * 1e6
let i15_36_ua = i36 * 1e6
let rout15_27_mohm = r27 / 1e6
let rout15_min_mohm = rmin / 1e6
echo "i_c15_27_ua = $&i15_27_ua"
echo "i_c15_09_ua = $&i15_09_ua"
echo "i_c15_36_ua = $&i15_36_ua"
echo "rout_c15_27_mohm = $&rout15_27_mohm"
echo "rout_c15_min_mohm = $&rout15_min_mohm"
echo "src_ratio_c15_pct = $&src_ratio_c15_pct"

* headroom: the VSTIM - Y at which the current first leaves 0.1% of its
* 2.7 V value, searched in 20 mV steps from VSTIM - 1.2 V
let ylow = vstim - 1.2
let yhigh = vstim - 0.3
set iref = $&i27
set vtop = $&vstim
dc VY $&ylow $&yhigh 0.02
let off = abs(i(VY) - $iref) gt 1e-3 * $iref
let yfail = vecmin(v(Y) + 100 * (1 - off))
let headroom_c15_v = $vtop - yfail
echo "headroom_c15_v = $&headroom_c15_v"

* code 2
alter VC0 dc=0
alter VC2 dc=0
alter VC3 dc=0

dc VY 0.5 4.1 0.2
let iy = i(VY)
let rout = -1/deriv(i(VY))
meas dc i27 find iy at=2.7
meas dc i09 find iy at=0.9
meas dc i36 find iy at=3.6
meas dc r27 find rout at=2.7
meas dc rmin min rout from=0.7 to=3.6
meas dc vstim find v(VSTIM) at=2.7
meas dc vddv find v(VDD) at=2.7
meas dc d27 find i(VIDAC) at=2.7
meas dc d09 find i(VIDAC) at=0.9
meas dc d36 find i(VIDAC) at=3.6
let ratio = (i27 / (10 * d27) - 1) * 100
let e09 = (i09 / (10 * d09) - 1) * 100
let e36 = (i36 / (10 * d36) - 1) * 100
if abs(e09) > abs(ratio)
  let ratio = e09
end
if abs(e36) > abs(ratio)
  let ratio = e36
end
let src_ratio_c2_pct = ratio
let i2_27_ua = i27 * 1e6
let i2_09_ua = i09 * 1e6
let i2_36_ua = i36 * 1e6
let rout2_27_mohm = r27 / 1e6
let rout2_min_mohm = rmin / 1e6
echo "i_c2_27_ua = $&i2_27_ua"
echo "i_c2_09_ua = $&i2_09_ua"
echo "i_c2_36_ua = $&i2_36_ua"
echo "rout_c2_27_mohm = $&rout2_27_mohm"
echo "rout_c2_min_mohm = $&rout2_min_mohm"
echo "src_ratio_c2_pct = $&src_ratio_c2_pct"

* code 1
alter VC0 dc=$&vddv
alter VC1 dc=0

dc VY 0.5 4.1 0.2
let iy = i(VY)
let rout = -1/deriv(i(VY))
meas dc i27 find iy at=2.7
meas dc i09 find iy at=0.9
meas dc i36 find iy at=3.6
meas dc r27 find rout at=2.7
meas dc rmin min rout from=0.7 to=3.6
meas dc vstim find v(VSTIM) at=2.7
meas dc vddv find v(VDD) at=2.7
meas dc d27 find i(VIDAC) at=2.7
meas dc d09 find i(VIDAC) at=0.9
meas dc d36 find i(VIDAC) at=3.6
let ratio = (i27 / (10 * d27) - 1) * 100
let e09 = (i09 / (10 * d09) - 1) * 100
let e36 = (i36 / (10 * d36) - 1) * 100
if abs(e09) > abs(ratio)
  let ratio = e09
end
if abs(e36) > abs(ratio)
  let ratio = e36
end
let src_ratio_c1_pct = ratio
let i1_27_ua = i27 * 1e6
let i1_09_ua = i09 * 1e6
let i1_36_ua = i36 * 1e6
let rout1_27_mohm = r27 / 1e6
let rout1_min_mohm = rmin / 1e6
echo "i_c1_27_ua = $&i1_27_ua"
echo "i_c1_09_ua = $&i1_09_ua"
echo "i_c1_36_ua = $&i1_36_ua"
echo "rout_c1_27_mohm = $&rout1_27_mohm"
echo "rout_c1_min_mohm = $&rout1_min_mohm"
echo "src_ratio_c1_pct = $&src_ratio_c1_pct"
.endc
.end
