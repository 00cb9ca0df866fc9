* rail25 against VSTIM, load and power-up
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/rail25.sp
.include $ROOT/cells/lshift.sp

VDD vdd 0 {vdd}
VS vstim 0 PWL(0 0 20u {vstim})
IL v25 0 0
XR v25 vstim 0 rail25

* two isolation-gate shifters, 2 pF each, toggled once per 5 us after start-up
VCK ck 0 PULSE(0 {vdd} 30u 2n 2n 2.5u 5u)
XB1 ck 0 0 vdd vdd ckb sky130_fd_sc_hd__buf_2
XL1 ckb g1 g1b vdd v25 0 lshift
XL2 ckb g2 g2b vdd v25 0 lshift
Cg1 g1 0 2p
Cg2 g2b 0 2p

.control
set num_threads=1
save v(v25) v(vstim) v(g1) i(VS)

* power-up and switching load
tran 10n 50u
* highest rail seen, VSTIM ramp included
meas tran v25_peak max v(v25)
* rail settled before the load starts
meas tran v25_tran find v(v25) at=29u
* lowest rail while the shifters switch
meas tran v25_dip min v(v25) from=29u to=50u
let droop_mv = (v25_tran - v25_dip)*1000
* VSTIM current, idle
meas tran ivs avg i(VS) from=25u to=29u
let ivstim_ua = -ivs*1e6
print v25_peak droop_mv ivstim_ua

* static sweep, 0 and 5 uA load
alter VS dc = 5
dc VS 4.5 5.5 0.1 IL 0 5u 5u
let v25_min = vecmin(v(v25))
let v25_max = vecmax(v(v25))
print v25_min v25_max
.endc
.end
