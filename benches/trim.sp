trim transfer over all 32 counts at codes 15, 2 and 1, D held at the regulated level
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bias.sp
.include $ROOT/cells/dac.sp
.include $ROOT/cells/trim.sp
.include $ROOT/cells/source.sp
.include $ROOT/cells/lshift.sp
.option method=gear

* supplies and references
VDD VDD 0 {vdd}
VSTIM VSTIM 0 {vstim}
VSS VSS 0 0
VREFS VREFS 0 1.0
RREF VREFS VREF 1k
VD DS 0 0.22
RD DS D 100
VY Y 0 2.7

* controls
* Three blocks of 92.5 us from 2 us, at codes 15, 2 and 1. Each block holds the trim off
* for 10 us (the OTA samples D), then steps the count n = TRIM + 16 from 0 to 31 every
* 2.5 us, then adds HALF at n = 16.
VON on_l VSS PWL(0 0 1u 0 1.002u {vdd})
VTRIM_ON trim_on_l VSS PWL(0 0 12u 0 12.002u {vdd} 94.5u {vdd} 94.502u 0
+ 104.5u 0 104.502u {vdd} 187u {vdd} 187.002u 0 197u 0 197.002u {vdd})
VHALF half_l VSS PWL(0 0 92u 0 92.002u {vdd} 94.5u {vdd} 94.502u 0 184.5u 0 184.502u {vdd}
+ 187u {vdd} 187.002u 0 277u 0 277.002u {vdd})
VC0 c0_l VSS PWL(0 {vdd} 94.5u {vdd} 94.502u 0 187u 0 187.002u {vdd})
VC1 c1_l VSS PWL(0 {vdd} 187u {vdd} 187.002u 0)
VC2 c2_l VSS PWL(0 {vdd} 94.5u {vdd} 94.502u 0)
VC3 c3_l VSS PWL(0 {vdd} 94.5u {vdd} 94.502u 0)
VT0 t0_l VSS PWL(0 0 14.5u 0 14.502u {vdd} 17u {vdd} 17.002u 0 19.5u 0 19.502u {vdd}
+ 22u {vdd} 22.002u 0 24.5u 0 24.502u {vdd} 27u {vdd} 27.002u 0 29.5u 0 29.502u {vdd}
+ 32u {vdd} 32.002u 0 34.5u 0 34.502u {vdd} 37u {vdd} 37.002u 0 39.5u 0 39.502u {vdd}
+ 42u {vdd} 42.002u 0 44.5u 0 44.502u {vdd} 47u {vdd} 47.002u 0 49.5u 0 49.502u {vdd}
+ 52u {vdd} 52.002u 0 54.5u 0 54.502u {vdd} 57u {vdd} 57.002u 0 59.5u 0 59.502u {vdd}
+ 62u {vdd} 62.002u 0 64.5u 0 64.502u {vdd} 67u {vdd} 67.002u 0 69.5u 0 69.502u {vdd}
+ 72u {vdd} 72.002u 0 74.5u 0 74.502u {vdd} 77u {vdd} 77.002u 0 79.5u 0 79.502u {vdd}
+ 82u {vdd} 82.002u 0 84.5u 0 84.502u {vdd} 87u {vdd} 87.002u 0 89.5u 0 89.502u {vdd}
+ 92u {vdd} 92.002u 0 107u 0 107.002u {vdd} 109.5u {vdd} 109.502u 0 112u 0 112.002u {vdd}
+ 114.5u {vdd} 114.502u 0 117u 0 117.002u {vdd} 119.5u {vdd} 119.502u 0
+ 122u 0 122.002u {vdd} 124.5u {vdd} 124.502u 0 127u 0 127.002u {vdd}
+ 129.5u {vdd} 129.502u 0 132u 0 132.002u {vdd} 134.5u {vdd} 134.502u 0
+ 137u 0 137.002u {vdd} 139.5u {vdd} 139.502u 0 142u 0 142.002u {vdd}
+ 144.5u {vdd} 144.502u 0 147u 0 147.002u {vdd} 149.5u {vdd} 149.502u 0
+ 152u 0 152.002u {vdd} 154.5u {vdd} 154.502u 0 157u 0 157.002u {vdd}
+ 159.5u {vdd} 159.502u 0 162u 0 162.002u {vdd} 164.5u {vdd} 164.502u 0
+ 167u 0 167.002u {vdd} 169.5u {vdd} 169.502u 0 172u 0 172.002u {vdd}
+ 174.5u {vdd} 174.502u 0 177u 0 177.002u {vdd} 179.5u {vdd} 179.502u 0
+ 182u 0 182.002u {vdd} 184.5u {vdd} 184.502u 0 199.5u 0 199.502u {vdd}
+ 202u {vdd} 202.002u 0 204.5u 0 204.502u {vdd} 207u {vdd} 207.002u 0
+ 209.5u 0 209.502u {vdd} 212u {vdd} 212.002u 0 214.5u 0 214.502u {vdd}
+ 217u {vdd} 217.002u 0 219.5u 0 219.502u {vdd} 222u {vdd} 222.002u 0
+ 224.5u 0 224.502u {vdd} 227u {vdd} 227.002u 0 229.5u 0 229.502u {vdd}
+ 232u {vdd} 232.002u 0 234.5u 0 234.502u {vdd} 237u {vdd} 237.002u 0
+ 239.5u 0 239.502u {vdd} 242u {vdd} 242.002u 0 244.5u 0 244.502u {vdd}
+ 247u {vdd} 247.002u 0 249.5u 0 249.502u {vdd} 252u {vdd} 252.002u 0
+ 254.5u 0 254.502u {vdd} 257u {vdd} 257.002u 0 259.5u 0 259.502u {vdd}
+ 262u {vdd} 262.002u 0 264.5u 0 264.502u {vdd} 267u {vdd} 267.002u 0
+ 269.5u 0 269.502u {vdd} 272u {vdd} 272.002u 0 274.5u 0 274.502u {vdd}
+ 277u {vdd} 277.002u 0)
VT1 t1_l VSS PWL(0 0 17u 0 17.002u {vdd} 22u {vdd} 22.002u 0 27u 0 27.002u {vdd}
+ 32u {vdd} 32.002u 0 37u 0 37.002u {vdd} 42u {vdd} 42.002u 0 47u 0 47.002u {vdd}
+ 52u {vdd} 52.002u 0 57u 0 57.002u {vdd} 62u {vdd} 62.002u 0 67u 0 67.002u {vdd}
+ 72u {vdd} 72.002u 0 77u 0 77.002u {vdd} 82u {vdd} 82.002u 0 87u 0 87.002u {vdd}
+ 92u {vdd} 92.002u 0 109.5u 0 109.502u {vdd} 114.5u {vdd} 114.502u 0
+ 119.5u 0 119.502u {vdd} 124.5u {vdd} 124.502u 0 129.5u 0 129.502u {vdd}
+ 134.5u {vdd} 134.502u 0 139.5u 0 139.502u {vdd} 144.5u {vdd} 144.502u 0
+ 149.5u 0 149.502u {vdd} 154.5u {vdd} 154.502u 0 159.5u 0 159.502u {vdd}
+ 164.5u {vdd} 164.502u 0 169.5u 0 169.502u {vdd} 174.5u {vdd} 174.502u 0
+ 179.5u 0 179.502u {vdd} 184.5u {vdd} 184.502u 0 202u 0 202.002u {vdd}
+ 207u {vdd} 207.002u 0 212u 0 212.002u {vdd} 217u {vdd} 217.002u 0 222u 0 222.002u {vdd}
+ 227u {vdd} 227.002u 0 232u 0 232.002u {vdd} 237u {vdd} 237.002u 0 242u 0 242.002u {vdd}
+ 247u {vdd} 247.002u 0 252u 0 252.002u {vdd} 257u {vdd} 257.002u 0 262u 0 262.002u {vdd}
+ 267u {vdd} 267.002u 0 272u 0 272.002u {vdd} 277u {vdd} 277.002u 0)
VT2 t2_l VSS PWL(0 0 22u 0 22.002u {vdd} 32u {vdd} 32.002u 0 42u 0 42.002u {vdd}
+ 52u {vdd} 52.002u 0 62u 0 62.002u {vdd} 72u {vdd} 72.002u 0 82u 0 82.002u {vdd}
+ 92u {vdd} 92.002u 0 114.5u 0 114.502u {vdd} 124.5u {vdd} 124.502u 0
+ 134.5u 0 134.502u {vdd} 144.5u {vdd} 144.502u 0 154.5u 0 154.502u {vdd}
+ 164.5u {vdd} 164.502u 0 174.5u 0 174.502u {vdd} 184.5u {vdd} 184.502u 0
+ 207u 0 207.002u {vdd} 217u {vdd} 217.002u 0 227u 0 227.002u {vdd} 237u {vdd} 237.002u 0
+ 247u 0 247.002u {vdd} 257u {vdd} 257.002u 0 267u 0 267.002u {vdd} 277u {vdd} 277.002u 0)
VT3 t3_l VSS PWL(0 0 32u 0 32.002u {vdd} 52u {vdd} 52.002u 0 72u 0 72.002u {vdd}
+ 92u {vdd} 92.002u 0 124.5u 0 124.502u {vdd} 144.5u {vdd} 144.502u 0
+ 164.5u 0 164.502u {vdd} 184.5u {vdd} 184.502u 0 217u 0 217.002u {vdd}
+ 237u {vdd} 237.002u 0 257u 0 257.002u {vdd} 277u {vdd} 277.002u 0)
VT4 t4_l VSS PWL(0 0 12u 0 12.002u {vdd} 52u {vdd} 52.002u 0 104.5u 0 104.502u {vdd}
+ 144.5u {vdd} 144.502u 0 197u 0 197.002u {vdd} 237u {vdd} 237.002u 0)
Xb_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
Xb_ton trim_on_l VSS VSS VDD VDD trim_on sky130_fd_sc_hd__buf_2
Xb_half half_l VSS VSS VDD VDD half sky130_fd_sc_hd__buf_2
Xb_c0 c0_l VSS VSS VDD VDD c0 sky130_fd_sc_hd__buf_2
Xb_c1 c1_l VSS VSS VDD VDD c1 sky130_fd_sc_hd__buf_2
Xb_c2 c2_l VSS VSS VDD VDD c2 sky130_fd_sc_hd__buf_2
Xb_c3 c3_l VSS VSS VDD VDD c3 sky130_fd_sc_hd__buf_2
Xb_t0 t0_l VSS VSS VDD VDD t0 sky130_fd_sc_hd__buf_2
Xb_t1 t1_l VSS VSS VDD VDD t1 sky130_fd_sc_hd__buf_2
Xb_t2 t2_l VSS VSS VDD VDD t2 sky130_fd_sc_hd__buf_2
Xb_t3 t3_l VSS VSS VDD VDD t3 sky130_fd_sc_hd__buf_2
Xb_t4 t4_l VSS VSS VDD VDD t4 sky130_fd_sc_hd__buf_2

* blocks
Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC on c0 c1 c2 c3 VDD VSS dac
Xtrim D ITREF trim_on half t0 t1 t2 t3 t4 VDD VSS trim
Xls_on on ONH ONHB VDD VSTIM VSS lshift
Xsource Y IDAC ONH ONHB VSTIM VSS source

* wire
Cw_itref ITREF VSS 60f
Cw_d D VSS 40f
Cw_idac IDAC VSS 60f
Cw_onh ONH VSS 60f

.control
set num_threads=1
save i(VD) i(VY) v(ITREF)
tran 20n 279.5u 0 50n
linearize i(VD) i(VY) v(ITREF)
let sink = -i(VD)
let ysrc = i(VY)
let itref = v(ITREF)

* Each count is read as the mean over 0.4 us, ending 0.1 us before its window closes. The
* trim current is the sink minus the sink with the trim off, in steps of I/400, where I is
* the source output at that code.
let dnl_all = 0
let monotonic_all = 1
let half_all = 0.5
let block = 0
let s = vector(33)
foreach code 15 2 1
  let base = 100 + block * 4625
  let offsink = mean(sink[base + 475, base + 495])
  let iprog = mean(ysrc[base + 475, base + 495])
  let step = iprog / 400
  let k = 0
  while k < 33
    let last = base + 495 + (k + 1) * 125
    let s[k] = (mean(sink[last - 20, last]) - offsink) / step
    let k = k + 1
  end

  * end points, zero and half step, in steps from ideal
  let top = s[31] - 15
  let bottom = s[0] + 16
  let zero = s[16]
  let half = s[16] - s[32]

  * DNL against the mean step, and monotonicity
  let mean_step = (s[31] - s[0]) / 31
  let dnl = 0
  let monotonic = 1
  let k = 0
  while k < 31
    let delta = s[k + 1] - s[k]
    if abs(delta / mean_step - 1) > dnl
      let dnl = abs(delta / mean_step - 1)
    end
    if delta <= 0
      let monotonic = 0
    end
    let k = k + 1
  end

  * programmed current over the mean step (400 is ideal)
  let ratio = 400 / mean_step
  let iprog_ua = iprog * 1e6
  echo "trim_top_c{$code}_step = $&top"
  echo "trim_bottom_c{$code}_step = $&bottom"
  echo "trim_zero_c{$code}_step = $&zero"
  echo "trim_half_c{$code}_step = $&half"
  echo "trim_dnl_c{$code}_step = $&dnl"
  echo "trim_monotonic_c{$code} = $&monotonic"
  echo "trim_ratio_c{$code} = $&ratio"
  echo "trim_iprog_c{$code}_ua = $&iprog_ua"

  if dnl > dnl_all
    let dnl_all = dnl
  end
  if monotonic < monotonic_all
    let monotonic_all = monotonic
  end
  if abs(half - 0.5) > abs(half_all - 0.5)
    let half_all = half
  end
  if block = 0
    let step_ua = mean_step * step * 1e6
    let itref_v = itref[base + 495 + 17 * 125]
  end
  let block = block + 1
end

echo "trim_dnl_step = $&dnl_all"
echo "trim_monotonic = $&monotonic_all"
echo "trim_half_step = $&half_all"
echo "trim_step_ua = $&step_ua"
echo "itref_v = $&itref_v"
.endc
.end
