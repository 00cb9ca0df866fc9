bias start-up on a 10 us core supply ramp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bias.sp
.include $ROOT/cells/dac.sp
.include $ROOT/cells/source.sp
.include $ROOT/cells/lshift.sp

* supplies: VDD ramps from 0 to 10 us, VSTIM and VREF already present
VDD VDD 0 PWL(0 0 10u {vdd})
VSTIM VSTIM 0 {vstim}
VSS VSS 0 0
VREFS VREFS 0 1.0
RREF VREFS VREF 1k
VRET VRET 0 2.7

* ON rises at the ramp end, code 15 follows the core supply
VON on_l VSS PWL(0 0 10u 0 10.002u {vdd})
Xb_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
Xb_code VDD VSS VSS VDD VDD code sky130_fd_sc_hd__buf_2
Xls_on on ONH ONHB VDD VSTIM VSS lshift

* bias with its real loads
Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC on code code code code VDD VSS dac
Xsource VRET IDAC ONH ONHB VSTIM VSS source
XTR ITREF ITREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
VAM IBMEM LM 0
XLM LM LM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC IBCMP IBCMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_idac IDAC VSS 60f
Cw_itref ITREF VSS 60f
Cw_ibdac IBDAC VSS 30f
Cw_ibmem IBMEM VSS 30f
Cw_ibcmp IBCMP VSS 30f

* currents are compared to 0.01%, well below the default tolerance
.option reltol=1e-5

.control
set num_threads=1
save i(VAM)
tran 5n 110u 0 5n

* reference current as its 1:1 copy into the memcell diode; the post script
* takes its settling after the ramp end
wrdata startup.txt i(VAM)
.endc
.end
