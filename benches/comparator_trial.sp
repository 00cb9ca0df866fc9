comparator in a trim-search trial: X integrates a small current on its own load, then a strobe decides
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bias.sp
.include $ROOT/cells/lshift.sp
.include $ROOT/cells/outsw.sp
.include $ROOT/cells/comparator.sp
.option method=gear

* supplies and references
VDD VDD 0 {vdd}
VSTIM VSTIM 0 {vstim}
VREFS VREFS 0 1.0
RREF VREFS VREF 1k
VRET VRET 0 2.7
VELEC ELEC 0 2.7

* X load
* In a trial X carries the source output (SX closed), the memory cascode drain, the
* output switches, the coarse and fine isolation devices, the comparator input and the
* wire. An AC run of those cells at the trial bias gave 6.2 pF and 1.7 MOhm at code 1
* (6.1 to 6.3 pF over the corners), nearly all of it the source output. The switches
* below bring about 0.1 pF of it.
CX X 0 6.1p
RX X VRET 1.7meg

* switches: SR resets X to VRET, SD parks Y, the rest open
VGSX GSX 0 0
VGSD GSD 0 {vstim}
VGSK GSK 0 0
VGSAB GSAB 0 {vstim}
VGSS GSS 0 0
Xsw X Y ELEC VRET GSX GSD GSK GSAB GSR GSS VSTIM 0 outsw
Xls_sr sr GSR GSRB VDD VSTIM 0 lshift

* sequencer timing
* X is reset for a tick from 1 us, then every trial takes two ticks of 5 us: the strobe
* rises at 15 us + 10 us k for half a tick, X is reset for the next half tick and then
* integrates for one tick. The current steps at each reset.
VON on_l 0 PWL(0 0 0.5u 0 0.502u {vdd})
VCK ck_l 0 PULSE(0 {vdd} 15u 2n 2n 2.5u 10u)
VSR sr_l 0 PWL(0 0 1u 0 1.002u {vdd} 10u {vdd} 10.002u 0
+ 17.5u 0 17.502u {vdd} 20u {vdd} 20.002u 0 27.5u 0 27.502u {vdd} 30u {vdd} 30.002u 0
+ 37.5u 0 37.502u {vdd} 40u {vdd} 40.002u 0 47.5u 0 47.502u {vdd} 50u {vdd} 50.002u 0
+ 57.5u 0 57.502u {vdd} 60u {vdd} 60.002u 0 67.5u 0 67.502u {vdd} 70u {vdd} 70.002u 0
+ 77.5u 0 77.502u {vdd} 80u {vdd} 80.002u 0 87.5u 0 87.502u {vdd} 90u {vdd} 90.002u 0
+ 97.5u 0 97.502u {vdd} 100u {vdd} 100.002u 0
+ 107.5u 0 107.502u {vdd} 110u {vdd} 110.002u 0
+ 117.5u 0 117.502u {vdd} 120u {vdd} 120.002u 0
+ 127.5u 0 127.502u {vdd} 130u {vdd} 130.002u 0
+ 137.5u 0 137.502u {vdd} 140u {vdd} 140.002u 0
+ 147.5u 0 147.502u {vdd} 150u {vdd} 150.002u 0
+ 157.5u 0 157.502u {vdd} 160u {vdd} 160.002u 0
+ 167.5u 0 167.502u {vdd} 170u {vdd} 170.002u 0)
Xb_on on_l 0 0 VDD VDD on sky130_fd_sc_hd__buf_2
Xb_ck ck_l 0 0 VDD VDD ck sky130_fd_sc_hd__buf_2
Xb_sr sr_l 0 0 VDD VDD sr sky130_fd_sc_hd__buf_2

* net current into X: a quarter step at code 1 (50 uA / 400 / 4 = 31.25 nA) times 4, 2,
* 1, 1/2 down to 1/32, each rung positive and then negative
* offset search: added to the first rung in short runs after the ladder, zero until then
ITH 0 X DC 0
IX 0 X PWL(0 125n 17.5u 125n 17.51u -125n 27.5u -125n 27.51u 62.5n
+ 37.5u 62.5n 37.51u -62.5n 47.5u -62.5n 47.51u 31.25n 57.5u 31.25n 57.51u -31.25n
+ 67.5u -31.25n 67.51u 15.625n 77.5u 15.625n 77.51u -15.625n
+ 87.5u -15.625n 87.51u 7.8125n 97.5u 7.8125n 97.51u -7.8125n
+ 107.5u -7.8125n 107.51u 3.90625n 117.5u 3.90625n 117.51u -3.90625n
+ 127.5u -3.90625n 127.51u 1.95312n 137.5u 1.95312n 137.51u -1.95312n
+ 147.5u -1.95312n 147.51u 0.976562n 157.5u 0.976562n 157.51u -0.976562n)

* comparator with its bias, as in the channel
Xbias VREF on IBDAC IBMEM IBCMP VDD 0 bias
Xls_on on ONH ONHB VDD VSTIM 0 lshift
Xcmp X VRET OUT ck IBCMP on ONH ONHB VDD VSTIM 0 comparator
Xb_out OUT 0 0 VDD VDD outb sky130_fd_sc_hd__buf_2

* wire
Cw_out OUT 0 20f
Cw_ibcmp IBCMP 0 30f
Cw_onh ONH 0 60f
Cw_onhb ONHB 0 60f

.control
set num_threads=1
save v(out) v(x) v(vret) v(vdd)
tran 2n 170u 0 20n
linearize v(out) v(x) v(vret) v(vdd)
let outv = v(out)
let xv = v(x) - v(vret)
let half = v(vdd)[2500] / 2

* OUT is read 1 us after each strobe (index 8000 + 5000 k at 2 ns). A sign counts as
* resolved down to the smallest rung at which it and every larger rung decided right.
let mag = 125
let res_pos = 0
let res_neg = 0
let open_pos = 1
let open_neg = 1
let j = 0
while j < 8
  let up = outv[8000 + 10000 * j]
  let down = outv[13000 + 10000 * j]
  if open_pos = 1
    if up > half
      let res_pos = mag
    else
      let open_pos = 0
    end
  end
  if open_neg = 1
    if down < half
      let res_neg = mag
    else
      let open_neg = 0
    end
  end
  let mag = mag / 2
  let j = j + 1
end

* a sign wrong already at the top rung reads as twice that rung
if res_pos = 0
  let res_pos = 250
end
if res_neg = 0
  let res_neg = 250
end
let res_worst = res_pos
if res_neg > res_worst
  let res_worst = res_neg
end

* X against VRET just before the strobe, at a quarter step of either sign
let x_q_pos_mv = xv[27495] * 1000
let x_q_neg_mv = xv[32495] * 1000
echo "cmp_res_pos_na = $&res_pos"
echo "cmp_res_neg_na = $&res_neg"
echo "cmp_res_na = $&res_worst"
echo "x_q_pos_mv = $&x_q_pos_mv"
echo "x_q_neg_mv = $&x_q_neg_mv"

* Threshold: the net current at which the first trial flips, by bisection over nine runs
* to 16 us. ITH takes the first rung (125 nA) off. The bounds live in shell variables
* because every run opens a new plot.
set lo = -62.5
set hi = 62.5
repeat 9
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  let ith = (mid - 125) * 1e-9
  alter ith dc = $&ith
  tran 2n 16u 0 20n
  let out_end = v(out)[length(v(out)) - 1]
  let vdd_end = v(vdd)[length(v(vdd)) - 1]
  if out_end > vdd_end / 2
    set hi = $mid
  else
    set lo = $mid
  end
end
let threshold = ($lo + $hi) / 2
echo "cmp_threshold_na = $&threshold"
.endc
.end
