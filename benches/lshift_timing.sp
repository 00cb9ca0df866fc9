* lshift delays on VSTIM and on the 2.5 V rail, after a VSTIM-first power-up
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/lshift.sp
.include $ROOT/cells/outsw.sp
.include $ROOT/cells/rail25.sp

* VSTIM ramps first (0 to 100 us), VDD follows at 120 us
VST vstim 0 PWL(0 0 100u {vstim})
VDD vdd 0 PWL(0 0 120u 0 125u {vdd})
VRT vret 0 2.7
XR v25 vstim 0 rail25

* logic edges at 140 and 141 us
VIN pin 0 PWL(0 0 140u 0 140.001u {vdd} 141u {vdd} 141.001u 0)
XB1 pin 0 0 vdd vdd in1 sky130_fd_sc_hd__buf_2
XB2 pin 0 0 vdd vdd in2 sky130_fd_sc_hd__buf_2
Cw_in1 in1 0 50f
Cw_in2 in2 0 50f

* VSTIM flavour into an NMOS and the PMOS switch driver of outsw
XL1 in1 out1 outb1 vdd vstim 0 lshift
XSW vret vret vret vret out1 0 0 outb1 0 0 vstim 0 outsw
Cw_out1 out1 0 40f
Cw_outb1 outb1 0 40f

* rail flavour into the isolation gates, 2 pF allowance
XL2 in2 out2 outb2 vdd v25 0 lshift
Cg2 out2 0 2p
Cw_outb2 outb2 0 30f

.control
set num_threads=1
save v(vstim) v(vdd) v(v25) v(in1) v(out1) v(outb1) v(in2) v(out2) v(outb2)
option method=gear
tran 0.1n 142u 0 50n

* outputs before the first logic edge must stay low
meas tran out1_pu max v(out1) from=0 to=139u
meas tran out2_pu max v(out2) from=0 to=139u

* largest voltage across the thin devices on IN, the output stage of the driving logic
let d1 = vecmax(abs(v(vdd)-v(in1)))
let d2 = vecmax(abs(v(vdd)-v(in2)))
let d3 = vecmax(abs(v(in1)))
let d4 = vecmax(abs(v(in2)))
let d5 = vecmax(abs(v(vdd)))
let thin_max_v = 0
foreach d d1 d2 d3 d4 d5
  let thin_max_v = (thin_max_v + $d + abs(thin_max_v - $d))/2
end

* delays from the buffer output at VDD/2 to half the output swing
meas tran vd find v(vdd) at=139u
meas tran vs find v(vstim) at=139u
meas tran vr find v(v25) at=139u
let hd = vd/2
let hs = vs/2
let hr = vr/2
meas tran t1r trig v(in1) val=hd rise=1 td=139u targ v(out1) val=hs rise=1 td=139u
meas tran t1f trig v(in1) val=hd fall=1 td=139u targ v(out1) val=hs fall=1 td=139u
meas tran t1br trig v(in1) val=hd fall=1 td=139u targ v(outb1) val=hs rise=1 td=139u
meas tran t1bf trig v(in1) val=hd rise=1 td=139u targ v(outb1) val=hs fall=1 td=139u
meas tran t2r trig v(in2) val=hd rise=1 td=139u targ v(out2) val=hr rise=1 td=139u
meas tran t2f trig v(in2) val=hd fall=1 td=139u targ v(out2) val=hr fall=1 td=139u
let vstim_rise_ns = t1r*1e9
let vstim_fall_ns = t1f*1e9
let vstim_outb_rise_ns = t1br*1e9
let vstim_outb_fall_ns = t1bf*1e9
let rail_rise_ns = t2r*1e9
let rail_fall_ns = t2f*1e9
print out1_pu out2_pu thin_max_v vstim_rise_ns vstim_fall_ns vstim_outb_rise_ns vstim_outb_fall_ns rail_rise_ns rail_fall_ns
.endc
.end
