* comparator: small steps around VRET, overdrive recovery, offset ramp, input capacitance
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bias.sp
.include $ROOT/cells/lshift.sp
.include $ROOT/cells/comparator.sp

VDD vdd 0 {vdd}
VST vstim 0 {vstim}
VRT inn 0 2.7

* enable through a level shifter; the bias cell feeds the comparator as in the channel
VON pon 0 PWL(0 0 0.5u 0 0.501u {vdd} 71u {vdd} 71.001u 0)
XBO pon 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
XLO on onh onhb vdd vstim 0 lshift
VREFS vrefs 0 1.0
RREF vrefs vref 1k
Xbias vref on ibdac ibmem ib vdd 0 bias
XLD ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLM ibmem ibmem 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ib ib 0 30f

* strobe: rises 0.5 us into every 1 us trial, high for 0.4 us
VCK pck 0 PULSE(0 {vdd} 2.5u 1n 1n 0.4u 1u)
XBC pck 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* X stand-in: trials of -3, +1, -1, +3, -3 mV, VSTIM, -1 mV, 0 V, +1 mV, then a
* 6 mV ramp over 60 strobes. As in the channel, X leaves VSTIM and 0 V in a few ns
* on the falling strobe edge, when the reset switch closes.
VX px 0 PWL(0 2.7 2u 2.7 2.001u 2.697 3u 2.697 3.001u 2.701 4u 2.701 4.001u 2.699
+ 5u 2.699 5.001u 2.703 6u 2.703 6.001u 2.697 7u 2.697 7.001u {vstim} 7.9u {vstim} 7.901u 2.699
+ 9u 2.699 9.001u 0 9.9u 0 9.901u 2.701 11u 2.701 11.001u 2.697 71u 2.703)
RX px inp 1k
CX inp 0 2p

XC inp inn out clk ib on onh onhb vdd vstim 0 comparator
XBL out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_2
Cw_out out 0 20f

* static copy for the input capacitance at 1 MHz
VST2 vstim2 0 {vstim}
VCP inp2 0 DC 2.7 AC 1
IB2 vdd ib2 5u
XC2 inp2 inn out2 0 ib2 vdd vstim2 0 vdd vstim2 0 comparator

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(out) v(clk) i(VST) i(VCP)

ac lin 1 1meg 1meg
* input capacitance, from the imaginary part of the input admittance
let cin_ff = abs(imag(i(VCP)))/(2*pi*1e6)*1e15
print cin_ff

* trtol=1 keeps the steps short enough to time the latch
option method=gear trtol=1
tran 1n 75u 0 20n
meas tran vd find v(vdd) at=1u
let hd = vd/2

* output after each trial, expected 0 1 0 1 0 1 0 0 1
meas tran o1 find v(out) at=2.95u
meas tran o2 find v(out) at=3.95u
meas tran o3 find v(out) at=4.95u
meas tran o4 find v(out) at=5.95u
meas tran o5 find v(out) at=6.95u
meas tran o6 find v(out) at=7.95u
meas tran o7 find v(out) at=8.95u
meas tran o8 find v(out) at=9.95u
meas tran o9 find v(out) at=10.95u
let cmp_ok = (o1 lt hd) and (o2 gt hd) and (o3 lt hd) and (o4 gt hd) and (o5 lt hd) and (o6 gt hd) and (o7 lt hd) and (o8 lt hd) and (o9 gt hd)

* strobe to output at 1 mV, rising (+1 mV) and falling (-1 mV)
meas tran dr trig v(clk) val=hd rise=1 td=3.2u targ v(out) val=hd rise=1 td=3.2u
meas tran df trig v(clk) val=hd rise=1 td=4.2u targ v(out) val=hd fall=1 td=4.2u
let cmp_delay_ns = (dr + df + abs(dr - df))/2*1e9

* offset: X minus VRET at the first strobe of the ramp that sets OUT
meas tran tup when v(out)=hd rise=1 td=12u
meas tran vup find v(inp) at=tup
meas tran vrt find v(inn) at=tup
let cmp_offset_mv = (vup - vrt)*1000

* VSTIM current while enabled and with ON low
meas tran ion avg i(VST) from=60u to=70u
meas tran ioff avg i(VST) from=73u to=75u
let ivstim_on_ua = -ion*1e6
let ivstim_off_na = -ioff*1e9
* OUT beyond the rails, seen by the thin gates of the logic, positive when outside
meas tran outmax max v(out) from=1u to=75u
meas tran outmin min v(out) from=1u to=75u
let out_over_mv = (outmax - vd)*1000
let out_under_mv = -outmin*1000
print cmp_ok cmp_delay_ns cmp_offset_mv ivstim_on_ua ivstim_off_na out_over_mv out_under_mv
.endc
.end
