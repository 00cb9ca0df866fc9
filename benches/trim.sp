trim transfer over all 32 codes at code 15, D held at the regulated level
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

* controls: DAC on at code 15 from 1 us; the trim count n = TRIM + 16 runs
* through every value, 2 us each from 3 us, then n = 16 with HALF
VON on_l VSS PWL(0 0 1u 0 1.002u {vdd})
VTON trim_on_l VSS PWL(0 0 3u 0 3.002u {vdd})
VCODE code_l VSS {vdd}
VT0 t0_l VSS PWL(0u 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0 9u 0 9.002u {vdd} 11u {vdd} 11.002u 0 13u 0 13.002u {vdd} 15u {vdd} 15.002u 0 17u 0 17.002u {vdd} 19u {vdd} 19.002u 0 21u 0 21.002u {vdd} 23u {vdd} 23.002u 0 25u 0 25.002u {vdd} 27u {vdd} 27.002u 0 29u 0 29.002u {vdd} 31u {vdd} 31.002u 0 33u 0 33.002u {vdd} 35u {vdd} 35.002u 0 37u 0 37.002u {vdd} 39u {vdd} 39.002u 0 41u 0 41.002u {vdd} 43u {vdd} 43.002u 0 45u 0 45.002u {vdd} 47u {vdd} 47.002u 0 49u 0 49.002u {vdd} 51u {vdd} 51.002u 0 53u 0 53.002u {vdd} 55u {vdd} 55.002u 0 57u 0 57.002u {vdd} 59u {vdd} 59.002u 0 61u 0 61.002u {vdd} 63u {vdd} 63.002u 0 65u 0 65.002u {vdd} 67u {vdd} 67.002u 0 70u 0)
VT1 t1_l VSS PWL(0u 0 7u 0 7.002u {vdd} 11u {vdd} 11.002u 0 15u 0 15.002u {vdd} 19u {vdd} 19.002u 0 23u 0 23.002u {vdd} 27u {vdd} 27.002u 0 31u 0 31.002u {vdd} 35u {vdd} 35.002u 0 39u 0 39.002u {vdd} 43u {vdd} 43.002u 0 47u 0 47.002u {vdd} 51u {vdd} 51.002u 0 55u 0 55.002u {vdd} 59u {vdd} 59.002u 0 63u 0 63.002u {vdd} 67u {vdd} 67.002u 0 70u 0)
VT2 t2_l VSS PWL(0u 0 11u 0 11.002u {vdd} 19u {vdd} 19.002u 0 27u 0 27.002u {vdd} 35u {vdd} 35.002u 0 43u 0 43.002u {vdd} 51u {vdd} 51.002u 0 59u 0 59.002u {vdd} 67u {vdd} 67.002u 0 70u 0)
VT3 t3_l VSS PWL(0u 0 19u 0 19.002u {vdd} 35u {vdd} 35.002u 0 51u 0 51.002u {vdd} 67u {vdd} 67.002u 0 70u 0)
VT4 t4_l VSS PWL(0u {vdd} 35u {vdd} 35.002u 0 70u 0)
VHALF half_l VSS PWL(0u 0 67u 0 67.002u {vdd} 70u {vdd})
Xb_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
Xb_ton trim_on_l VSS VSS VDD VDD trim_on sky130_fd_sc_hd__buf_2
Xb_code code_l VSS VSS VDD VDD code sky130_fd_sc_hd__buf_2
Xb_half half_l VSS VSS VDD VDD half sky130_fd_sc_hd__buf_2
Xb_t0 t0_l VSS VSS VDD VDD t0 sky130_fd_sc_hd__buf_2
Xb_t1 t1_l VSS VSS VDD VDD t1 sky130_fd_sc_hd__buf_2
Xb_t2 t2_l VSS VSS VDD VDD t2 sky130_fd_sc_hd__buf_2
Xb_t3 t3_l VSS VSS VDD VDD t3 sky130_fd_sc_hd__buf_2
Xb_t4 t4_l VSS VSS VDD VDD t4 sky130_fd_sc_hd__buf_2

* blocks
Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC on code code code code VDD VSS dac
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
save i(VD) v(ITREF)
tran 20n 69u

* current sunk from D at each count, mean of the last 0.8 us of its window
linearize i(VD) v(ITREF)
let sink = vector(32)
let n = 0
while n < 32
  let first = 160 + 100 * n
  let last = first + 40
  let sink[n] = -mean(i(VD)[first,last])
  let n = n + 1
end
let halfon = -mean(i(VD)[3410,3450])

* average step, worst DNL and monotonicity over the 31 code steps
let step = (sink[31] - sink[0]) / 31
let dnl = 0
let monotonic = 1
let n = 0
while n < 31
  let delta = sink[n + 1] - sink[n]
  if abs(delta / step - 1) > dnl
    let dnl = abs(delta / step - 1)
  end
  if delta * step <= 0
    let monotonic = 0
  end
  let n = n + 1
end

* step in uA; half step and the offset at TRIM = 0, both in steps
let step_ua = step * 1e6
let half = (sink[16] - halfon) / step
let offset = sink[16] / step
let itref_v = v(ITREF)[3450]
echo "trim_dnl_step = $&dnl"
echo "trim_monotonic = $&monotonic"
echo "trim_step_ua = $&step_ua"
echo "trim_half_step = $&half"
echo "trim_offset_step = $&offset"
echo "itref_v = $&itref_v"
.endc
.end
