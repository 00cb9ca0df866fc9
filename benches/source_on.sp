source turn-on at codes 15 and 1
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
VRET VRET 0 2.7

* ON pulses from 2 us and from 32 us; code 15 for the first, code 1 for the second
VON on_l VSS PWL(0 0 2u 0 2.002u {vdd} 22u {vdd} 22.002u 0 32u 0 32.002u {vdd})
VC0 c0_l VSS {vdd}
VC1 c1_l VSS PWL(0 {vdd} 27u {vdd} 27.002u 0)
Xb_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
Xb_c0 c0_l VSS VSS VDD VDD c0 sky130_fd_sc_hd__buf_2
Xb_c1 c1_l VSS VSS VDD VDD c1 sky130_fd_sc_hd__buf_2
Xls_on on ONH ONHB VDD VSTIM VSS lshift

* chain, Y into the bench return
Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC on c0 c1 c1 c1 VDD VSS dac
Xsource VRET IDAC ONH ONHB VSTIM VSS source
XTR ITREF ITREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLM IBMEM IBMEM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC IBCMP IBCMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_idac IDAC VSS 60f
Cw_ibdac IBDAC VSS 30f

* currents are compared to 0.01%, well below the default tolerance
.option reltol=1e-5

.control
set num_threads=1
save i(VRET) i(VSTIM)
tran 5n 53u 0 5n
linearize i(VRET) i(VSTIM)

* settle: last time outside 0.1% of the final current, from the ON edge
meas tran i15 avg i(VRET) from=20u to=22u
meas tran i1 avg i(VRET) from=50u to=52u
let first = time lt 22u
let outside = first * (abs(i(VRET) - i15) gt 1e-3 * i15)
let settle_c15_us = (vecmax(time * outside) - 2u) * 1e6
let second = (time gt 32u) * (time lt 52u)
let outside = second * (abs(i(VRET) - i1) gt 1e-3 * i1)
let settle_c1_us = (vecmax(time * outside) - 32u) * 1e6
echo "settle_c15_us = $&settle_c15_us"
echo "settle_c1_us = $&settle_c1_us"

* off: Y current and VSTIM current with ON low
meas tran yoff avg i(VRET) from=27u to=32u
meas tran voff avg i(VSTIM) from=27u to=32u
let off_y_na = yoff * 1e9
let off_vstim_na = -voff * 1e9
echo "off_y_na = $&off_y_na"
echo "off_vstim_na = $&off_vstim_na"
.endc
.end
