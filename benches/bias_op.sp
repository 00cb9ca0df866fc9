bias reference and unit currents, standby and enabled
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bias.sp

* supplies and reference
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 1.0
RREF VREFS VREF 1k

* ON low until 20 us
VON on_l VSS PWL(0 0 20u 0 20.002u {vdd})
Xb_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2

* loads: diodes standing for the dac, memcell and comparator inputs
Xbias VREF on IBDAC IBMEM IBCMP VDDB VSS bias
VAD IBDAC LD 0
XLD LD LD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VAM IBMEM LM 0
XLM LM LM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VAC IBCMP LC 0
XLC LC LC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VAB VDD VDDB 0
Cw_ibdac IBDAC VSS 30f
Cw_ibmem IBMEM VSS 30f
Cw_ibcmp IBCMP VSS 30f

.control
set num_threads=1
save i(VAD) i(VAM) i(VAC) i(VAB) v(Xbias.FB) v(VDD)
tran 20n 40u

* standby: bias supply current with ON low
meas tran idd_off avg i(VAB) from=15u to=19u
meas tran vdd avg v(VDD) from=15u to=19u
* enabled: the three unit currents and the reference
meas tran ibdac avg i(VAD) from=35u to=40u
meas tran ibmem avg i(VAM) from=35u to=40u
meas tran ibcmp avg i(VAC) from=35u to=40u
meas tran idd_on avg i(VAB) from=35u to=40u
meas tran vfb avg v(Xbias.FB) from=35u to=40u
let standby_ua = idd_off * 1e6
let standby_uw = idd_off * vdd * 1e6
let ibdac_ua = ibdac * 1e6
let ibmem_ua = ibmem * 1e6
let ibcmp_ua = ibcmp * 1e6
let active_ua = idd_on * 1e6
let vfb_mv = (vfb - 1.0) * 1000
echo "standby_ua = $&standby_ua"
echo "standby_uw = $&standby_uw"
echo "ibdac_ua = $&ibdac_ua"
echo "ibmem_ua = $&ibmem_ua"
echo "ibcmp_ua = $&ibcmp_ua"
echo "active_ua = $&active_ua"
echo "ota_offset_mv = $&vfb_mv"
.endc
.end
