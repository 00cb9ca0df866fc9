* vstim_ok trip points against a slow VSTIM ramp at the corner's core supply and both ends of its range
.include $ROOT/cells/vstim_ok.sp

* VSTIM 0 to 5.5 V and back in 2 ms
VS vstim 0 PWL(0 0 0.1m 0 1.1m 5.5 1.2m 5.5 2.2m 0 2.3m 0)
VR vr 0 1.0
RR vr vref 1k

* core at 1.62 V, at the corner's supply and at 1.98 V, and a dead core
VD1 vdd1 0 1.62
VD2 vdd2 0 {vdd}
VD3 vdd3 0 1.98
VD0 vdd0 0 0
X1 ok1 vref vstim vdd1 0 vstim_ok
X2 ok2 vref vstim vdd2 0 vstim_ok
X3 ok3 vref vstim vdd3 0 vstim_ok
X0 ok0 vref vstim vdd0 0 vstim_ok
* VREF absent with VSTIM at 5.5 V, and VREF ramped with VSTIM at 5.5 V
VS5 vstim5 0 5.5
VRL vrl 0 PWL(0 0 1.1m 0 2.1m 1.2)
RRL vrl vrefl 1k
X4 ok4 vrefl vstim5 vdd2 0 vstim_ok
X5 ok5 vrefl vstim5 vdd1 0 vstim_ok
X6 ok6 vrefl vstim5 vdd3 0 vstim_ok
C4 ok4 0 10f
C5 ok5 0 10f
C6 ok6 0 10f
C1 ok1 0 10f
C2 ok2 0 10f
C3 ok3 0 10f

.control
set num_threads=1
save v(vstim) v(vdd2) v(ok1) v(ok2) v(ok3) v(ok4) v(ok5) v(ok6) v(vrefl) v(x0.div) i(VD3) i(VD1) i(VS)
tran 0.5u 2.3m

* VSTIM where OK crosses half its supply, rising and falling
meas tran tu1 when v(ok1)=0.81 rise=1
meas tran td1 when v(ok1)=0.81 fall=1
let half2 = v(vdd2)[0] / 2
meas tran tu2 when v(ok2)=$&half2 rise=1
meas tran td2 when v(ok2)=$&half2 fall=1
meas tran tu3 when v(ok3)=0.99 rise=1
meas tran td3 when v(ok3)=0.99 fall=1
meas tran trip_up_162_v find v(vstim) at=tu1
meas tran trip_down_162_v find v(vstim) at=td1
meas tran trip_up_corner_v find v(vstim) at=tu2
meas tran trip_down_corner_v find v(vstim) at=td2
meas tran trip_up_198_v find v(vstim) at=tu3
meas tran trip_down_198_v find v(vstim) at=td3
* highest rising and lowest falling trip over the three supplies
let ups = vector(3)
let ups[0] = trip_up_162_v
let ups[1] = trip_up_corner_v
let ups[2] = trip_up_198_v
let trip_up_v = vecmax(ups)
let downs = vector(3)
let downs[0] = trip_down_162_v
let downs[1] = trip_down_corner_v
let downs[2] = trip_down_198_v
let trip_down_v = vecmin(downs)

* OK with VSTIM absent, largest of the three cores
meas tran okv1 max v(ok1) from=0 to=0.1m
meas tran okv3 max v(ok3) from=0 to=0.1m
let ok_no_vstim_v = (okv1 + okv3 + abs(okv1 - okv3))/2

* OK with VREF absent, and the VREF at which it rises, lowest and highest over the three
* core supplies
meas tran ok4_max max v(ok4) from=0 to=1.1m
meas tran ok5_max max v(ok5) from=0 to=1.1m
meas tran ok6_max max v(ok6) from=0 to=1.1m
let ok_no_vref_v = max(ok4_max, max(ok5_max, ok6_max))
meas tran tv4 when v(ok4)=$&half2 rise=1
meas tran tv5 when v(ok5)=0.81 rise=1
meas tran tv6 when v(ok6)=0.99 rise=1
meas tran vref_trip4 find v(vrefl) at=tv4
meas tran vref_trip5 find v(vrefl) at=tv5
meas tran vref_trip6 find v(vrefl) at=tv6
let vref_trip_min_v = min(vref_trip4, min(vref_trip5, vref_trip6))
let vref_trip_max_v = max(vref_trip4, max(vref_trip5, vref_trip6))

* core current at 1.98 V, VSTIM absent and VSTIM at 5.5 V
meas tran ia avg i(VD3) from=20u to=90u
meas tran ib avg i(VD3) from=1.12m to=1.18m
let idd_off_ua = -ia*1e6
let idd_on_ua = -ib*1e6
* VSTIM current of one detector at 5.5 V (four share the source)
meas tran is avg i(VS) from=1.12m to=1.18m
let ivstim_ua = -is*1e6/4
* comparator input with the core dead, VSTIM at 5.5 V
meas tran dead_core_div_v max v(x0.div)
print trip_up_v trip_down_v ok_no_vstim_v ok_no_vref_v vref_trip_min_v vref_trip_max_v idd_off_ua idd_on_ua ivstim_ua dead_core_div_v
.endc
.end
