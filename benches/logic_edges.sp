* kit-buffered logic edges into the enable chain, the bias switches and the DAC
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bias.sp
.include $ROOT/cells/dac.sp
.include $ROOT/cells/source.sp
.include $ROOT/cells/lshift.sp
.include $ROOT/cells/park.sp
.include $ROOT/cells/memcell_bias.sp

* supplies and references
VDD vdd 0 {vdd}
VSTIM vstim 0 {vstim}
VREFS vrefs 0 1.0
RREF vrefs vref 1k
VRET vret 0 2.7
VOK ok 0 {vdd}

* logic as the sequencer drives it, 1 ns edges as from the bridges
* ON and the code change together at the start of a calibration: code 15, 5, 10, then 0
* with ON low. Every bit rises and falls at least once with ON rising.
VON on_l 0 PWL(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0)
VC0 c0_l 0 PWL(0 0 2u 0 2.001u {vdd} 10u {vdd} 10.001u 0)
VC1 c1_l 0 PWL(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd} 13u {vdd} 13.001u 0)
VC2 c2_l 0 PWL(0 0 2u 0 2.001u {vdd} 10u {vdd} 10.001u 0)
VC3 c3_l 0 PWL(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd} 13u {vdd} 13.001u 0)
Xb_on on_l 0 0 vdd vdd onl sky130_fd_sc_hd__buf_2
Xb_c0 c0_l 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
Xb_c1 c1_l 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
Xb_c2 c2_l 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
Xb_c3 c3_l 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
Cw_onl onl 0 50f

* channel blocks on ON, with the source as the IDAC load
Xpark on onl elec vret ok vdd 0 park
Relec elec vret 1k
Xbias vref on ibdac ibmem ibcmp vdd 0 bias
Xdac idac itref ibdac on c0 c1 c2 c3 vdd 0 dac
Xls_on on onh onhb vdd vstim 0 lshift
Xsource vret idac onh onhb vstim 0 source
Xmb ibmem on onbm vbp vdd 0 memcell_bias

* stand-ins for the trim reference, the comparator bias and the sink's gates on VBP
XTR itref itref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLC ibcmp ibcmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLP1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
XLP2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XLP3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire
Cw_idac idac 0 60f
Cw_itref itref 0 60f
Cw_ibdac ibdac 0 30f
Cw_ibmem ibmem 0 30f
Cw_ibcmp ibcmp 0 30f
Cw_onh onh 0 60f
Cw_onhb onhb 0 60f
Cw_vbp vbp 0 20f

.control
set num_threads=1
option method=gear
tran 10p 14u 0 0.2n

* largest voltage from a net to the opposite rail, over the nets that own thin devices
* touch: above VDD it stands across an NMOS to its bulk, below ground across a PMOS
let vd = v(vdd)[0]
let thin_max_v = 0
foreach n on xbias.xmirror.ons xbias.xmirror.onb xbias.xmirror.sd xbias.xmirror.sm xbias.xmirror.sc ibdac ibmem ibcmp xdac.l0 xdac.l1 xdac.l2 xdac.l3 xdac.t0 xdac.t1 xdac.t2 xdac.t3 xdac.q xdac.cm xdac.ons xdac.onb xdac.sample xdac.sampleb xmb.ons onbm vbp
  let high = vecmax(v($n))
  let low = vd - vecmin(v($n))
  let worst = (high + low + abs(high - low)) / 2
  if worst gt thin_max_v
    let thin_max_v = worst
    echo "largest so far at $n"
  end
end
print thin_max_v
.endc
.end
