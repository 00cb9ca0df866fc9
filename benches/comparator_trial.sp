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
* integrates for one tick. Two trials: the first decides a large current of the other
* sign, so the second starts from the worst history, and the second is judged.
VON on_l 0 PWL(0 0 0.5u 0 0.502u {vdd})
VCK ck_l 0 PULSE(0 {vdd} 15u 2n 2n 2.5u 10u)
VSR sr_l 0 PWL(0 0 1u 0 1.002u {vdd} 10u {vdd} 10.002u 0 17.5u 0 17.502u {vdd} 20u {vdd} 20.002u 0)
Xb_on on_l 0 0 VDD VDD on sky130_fd_sc_hd__buf_2
Xb_ck ck_l 0 0 VDD VDD ck sky130_fd_sc_hd__buf_2
Xb_sr sr_l 0 0 VDD VDD sr sky130_fd_sc_hd__buf_2

* net current into X in nA: FIRST in the first trial, TRIAL from the reset before the
* second; the control section sets both
VFIRST first 0 DC 0
VTRIAL trial 0 DC 0
VGATE gate 0 PWL(0 0 17.5u 0 17.51u 1)
BX 0 X I = 1e-9 * (v(first) * (1 - v(gate)) + v(trial) * v(gate))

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
save v(out) v(vdd)

* Resolution of each sign: the smallest net current in the second trial that the strobe
* at 25 us decides right, after a first trial of 125 nA of the other sign, by bisection
* from 0 to 64 nA over six runs. The bounds live in shell variables because every run
* opens a new plot. A sign wrong already at 64 nA reads as 128 nA.
foreach sign_text 1 -1
  let sign = $sign_text
  let first = -125 * sign
  alter vfirst dc = $&first
  set lo = 0
  set hi = 64
  let trial = 64 * sign
  alter vtrial dc = $&trial
  tran 2n 26u 0 20n
  let out_end = v(out)[length(v(out)) - 1]
  let vdd_end = v(vdd)[length(v(vdd)) - 1]
  let high = out_end gt vdd_end / 2
  let right = high eq (sign gt 0)
  if right = 0
    set hi = 128
  else
    repeat 6
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      let trial = mid * sign
      alter vtrial dc = $&trial
      tran 2n 26u 0 20n
      let out_end = v(out)[length(v(out)) - 1]
      let vdd_end = v(vdd)[length(v(vdd)) - 1]
      let high = out_end gt vdd_end / 2
      let right = high eq (sign gt 0)
      if right = 1
        set hi = $mid
      else
        set lo = $mid
      end
    end
  end
  if sign gt 0
    set res_pos = $hi
  else
    set res_neg = $hi
  end
end
let res_pos = $res_pos
let res_neg = $res_neg
let res_worst = res_pos
if res_neg > res_worst
  let res_worst = res_neg
end
echo "cmp_res_pos_na = $&res_pos"
echo "cmp_res_neg_na = $&res_neg"
echo "cmp_res_na = $&res_worst"

* Threshold: the net current at which the first trial flips, by bisection over nine runs
* to 16 us, from a first trial alone
alter vtrial dc = 0
set lo = -62.5
set hi = 62.5
repeat 9
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vfirst dc = $mid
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
