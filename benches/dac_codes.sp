dac transfer through the source, all 16 codes into 2.7 V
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

* ON from 1 us; the code counts up from 0, one step every 4 us from 2 us
VON on_l VSS PWL(0 0 1u 0 1.002u {vdd})
VC0 c0_l VSS PULSE(0 {vdd} 6u 2n 2n 4u 8u)
VC1 c1_l VSS PULSE(0 {vdd} 10u 2n 2n 8u 16u)
VC2 c2_l VSS PULSE(0 {vdd} 18u 2n 2n 16u 32u)
VC3 c3_l VSS PULSE(0 {vdd} 34u 2n 2n 32u 64u)
Xb_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
Xb_c0 c0_l VSS VSS VDD VDD c0 sky130_fd_sc_hd__buf_2
Xb_c1 c1_l VSS VSS VDD VDD c1 sky130_fd_sc_hd__buf_2
Xb_c2 c2_l VSS VSS VDD VDD c2 sky130_fd_sc_hd__buf_2
Xb_c3 c3_l VSS VSS VDD VDD c3 sky130_fd_sc_hd__buf_2
Xls_on on ONH ONHB VDD VSTIM VSS lshift

* chain, Y into the bench return
Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC on c0 c1 c2 c3 VDD VSS dac
Xsource VRET IDAC ONH ONHB VSTIM VSS source
XTR ITREF ITREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLM IBMEM IBMEM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC IBCMP IBCMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_idac IDAC VSS 60f
Cw_ibdac IBDAC VSS 30f

.option reltol=1e-5

.control
set num_threads=1
save i(VRET)
tran 20n 66u

* current at each code, mean of the last microsecond of its 4 us step
let level = vector(16)
let k = 0
while k lt 16
  let t1 = 5u + 4u * k
  let t2 = t1 + 1u
  meas tran step avg i(VRET) from=$&t1 to=$&t2
  let level[k] = step
  let k = k + 1
end

* step sizes against the mean step of the full range
let lsb = (level[15] - level[0]) / 15
let dnl_max = 0
let dnl_min = 0
let inl_max = 0
let k = 1
while k lt 16
  let dnl = (level[k] - level[k - 1]) / lsb - 1
  let inl = abs((level[k] - level[0]) / lsb - k)
  if dnl gt dnl_max
    let dnl_max = dnl
  end
  if dnl lt dnl_min
    let dnl_min = dnl
  end
  if inl gt inl_max
    let inl_max = inl
  end
  let k = k + 1
end
let monotonic = dnl_min gt -1
let dnl_max_lsb = dnl_max
let dnl_min_lsb = dnl_min
let inl_max_lsb = inl_max
let i_code0_na = level[0] * 1e9
let lsb_ua = lsb * 1e6
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "monotonic = $&monotonic"
echo "lsb_ua = $&lsb_ua"
echo "i_code0_na = $&i_code0_na"
.endc
.end
