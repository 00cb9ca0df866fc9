loop gains of the bias, coarse, fine, drain regulation and leakage buffer loops
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bias.sp
.include $ROOT/cells/dac.sp
.include $ROOT/cells/source.sp
.include $ROOT/cells/memcell.sp
.include $ROOT/cells/memcell_bias.sp
.include $ROOT/cells/memcell_regamp.sp
.include $ROOT/cells/memcell_cascode.sp
.include $ROOT/cells/memcell_coarse.sp
.include $ROOT/cells/memcell_fine.sp
.include $ROOT/cells/memcell_ota.sp
.include $ROOT/cells/memcell_buffer.sp
.include $ROOT/cells/trim.sp
.include $ROOT/cells/outsw.sp
.include $ROOT/cells/comparator.sp

* supplies and references
VDD VDD 0 {vdd}
VSTIM VSTIM 0 {vstim}
VSS VSS 0 0
VREFS VREFS 0 1.0
RREF VREFS VREF 1k
VRT VRET 0 2.7

* static controls; the control section sets each configuration
Von on_l VSS {vdd}
Xb_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
Vcoarse coarse_l VSS {vdd}
Xb_coarse coarse_l VSS VSS VDD VDD coarse sky130_fd_sc_hd__buf_2
Vlead lead_l VSS {vdd}
Xb_lead lead_l VSS VSS VDD VDD lead sky130_fd_sc_hd__buf_2
Vfrst frst_l VSS {vdd}
Xb_frst frst_l VSS VSS VDD VDD frst sky130_fd_sc_hd__buf_2
Vc0 c0_l VSS {vdd}
Xb_c0 c0_l VSS VSS VDD VDD c0 sky130_fd_sc_hd__buf_2
Vc1 c1_l VSS {vdd}
Xb_c1 c1_l VSS VSS VDD VDD c1 sky130_fd_sc_hd__buf_2
Vc2 c2_l VSS {vdd}
Xb_c2 c2_l VSS VSS VDD VDD c2 sky130_fd_sc_hd__buf_2
Vc3 c3_l VSS {vdd}
Xb_c3 c3_l VSS VSS VDD VDD c3 sky130_fd_sc_hd__buf_2
VCOARSEI COARSEI VSS 2.5
VFINEI FINEI VSS 2.5
VONH ONH VSS {vstim}
VONHB ONHB VSS 0
VGSX GSX VSS {vstim}
VGSD GSD VSS 0
VGSK GSK VSS 0
VGSAB GSAB VSS {vstim}
VGSR GSR VSS 0
VGSS GSS VSS 0

* channel blocks around the cell
Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias
Xdac IDAC ITREF IBDAC on c0 c1 c2 c3 VDD VSS dac
Xsource Y IDAC ONH ONHB VSTIM VSS source
Xtrim D ITREF VSS VSS VSS VSS VSS VSS VSS VDD VSS trim
Xsw XN Y ELEC VRET GSX GSD GSK GSAB GSR GSS VSTIM VSS outsw
Xcmp XN VRET CMP VSS IBCMP on ONH ONHB VDD VSTIM VSS comparator
Cw_x XN VSS 150f
Cw_y Y VSS 120f
Cw_elec ELEC VSS 100f

* electrode: 1 kOhm and 100 nF to VRET; the inductor only carries the DC
* of the cathodic phase, with the capacitor charged to 0.45 V
RE ELEC EN1 1k
CE EN1 EN2 100n
LE EN1 EN2 1meg
VCE VRET EN2 0.45
* extra current into X for the 890 uA headroom case
IX VSTIM XN 0

* the memory cell from its parts; the coarse loop is broken where the cascode
* drain meets X, the fine loop where its sense device meets X, the regulation
* loop at the cascode gate
Xpbias IBMEM on ONB VBP VDD VSS memcell_bias
Xpreg D CGA VBP ONB VDD VSS memcell_regamp
Vt_cg t_cg CGA dc 0 ac 0
It_cg 0 t_cg dc 0 ac 0
Xpcasc t_k t_cg D memcell_cascode
Vt_k t_k XN dc 0 ac 0
It_k 0 t_k dc 0 ac 0
Xpcore D GC GF1 GF2 IBMEM VDD VSS memcell
Xpcoarse XN GC MC coarse lead COARSEI VDD VSS memcell_coarse
Xpbufc GC MC MC IBMEM VBP VDD VSS memcell_buffer
Xpfine t_x XS OA OB M1 M2 GF1 GF2 FINEI VSS memcell_fine
Xpota XS OA OB frst IBMEM VBP VDD VSS memcell_ota
Xpbuf1 GF1 M1 M1 IBMEM VBP VDD VSS memcell_buffer
Xpbuf2 GF2 M2 M2 IBMEM VBP VDD VSS memcell_buffer
Vt_x t_x XN dc 0 ac 0
It_x 0 t_x dc 0 ac 0
Cw_d D VSS 40f
Cw_xn XN VSS 20f
Cw_gc GC VSS 10f
Cw_cg t_cg VSS 10f
Cw_ib IBMEM VSS 20f
Cw_vbp VBP VSS 20f
Cw_gf1 GF1 VSS 10f
Cw_gf2 GF2 VSS 10f
* holds the coarse gate at its sampled value once the switch is open
RGC GC GCH 10meg
VGC GCH 0 0.7

* a leakage buffer on its own, input at a stored level
VBIN BIN VSS 0.7
Xpbuf BIN t_b BOUT IBMEM VBP VDD VSS memcell_buffer
Vt_b t_b BOUT dc 0 ac 0
It_b 0 t_b dc 0 ac 0

* bias reference loop, opened between its resistor node and the OTA input,
* with the dac and source at code 15 and diode loads for the memcell and comparator
Vb_refs b_refs 0 1.0
Rb_ref b_refs b_vref 1k
Xb_ota b_fbx b_vref b_gate VDD VSS bias_ota
Xb_mirror b_gate b_fb on b_ibdac b_ibmem b_ibcmp VDD VSS bias_mirror
Vt_bias b_fbx b_fb dc 0 ac 0
It_bias 0 b_fbx dc 0 ac 0
Xb_dac b_idac b_itref b_ibdac on VDD VDD VDD VDD VDD VSS dac
Xb_source VRET b_idac ONH ONHB VSTIM VSS source
Xb_tr b_itref b_itref VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xb_lm b_ibmem b_ibmem VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb_lc b_ibcmp b_ibcmp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_b_ibdac b_ibdac VSS 30f
Cw_b_ibmem b_ibmem VSS 30f
Cw_b_ibcmp b_ibcmp VSS 30f

.control
set num_threads=1
option noopiter
save v(XN) v(t_k) i(Vt_k) v(t_x) v(t_cg) v(t_b) v(b_fbx) i(Vt_x) i(Vt_cg) i(Vt_b) i(Vt_bias) v(GC) v(CGA) v(D) v(VDD) v(VSTIM) @m.xpcasc.xmk.msky130_fd_pr__nfet_g5v0d10v5[id]

* Tian's loop gain from a voltage run (vv, iv) and a current run (vi, ii) of one probe,
* with the sign of negative feedback taken out; the post script takes the margins
define tian(vv, iv, vi, ii) -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))

* code 15 sampling: X diode-connected through the cascode
op
let tmp = v(VDD)
set vddv = $&tmp
let tmp = v(VSTIM)
set vstimv = $&tmp
let tmp = v(GC)
set gcv = $&tmp
let tmp = v(VDD) - v(CGA)
set margin_sampling_15 = $&tmp

* coarse loop, code 15
alter Vt_k acmag=1
ac dec 20 1k 10g
set plot_v = $curplot
let vv = v(t_k)
let iv = i(Vt_k)
alter Vt_k acmag=0
alter It_k acmag=1
ac dec 20 1k 10g
alter It_k acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_k), i(Vt_k))
wrdata loop_coarse_15.txt loop

* bias loop, in this operating point
alter Vt_bias acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(b_fbx)
let iv = i(Vt_bias)
alter Vt_bias acmag=0
alter It_bias acmag=1
ac dec 20 100 1g
alter It_bias acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(b_fbx), i(Vt_bias))
wrdata loop_bias.txt loop

* code 15 at 890 uA: extra current into X
let tmp = 890e-6 - @m.xpcasc.xmk.msky130_fd_pr__nfet_g5v0d10v5[id]
set ix = $&tmp
alter IX dc = $ix
op
let tmp = v(VDD) - v(CGA)
set margin_890 = $&tmp
alter Vt_k acmag=1
ac dec 20 1k 10g
set plot_v = $curplot
let vv = v(t_k)
let iv = i(Vt_k)
alter Vt_k acmag=0
alter It_k acmag=1
ac dec 20 1k 10g
alter It_k acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_k), i(Vt_k))
wrdata loop_coarse_890.txt loop

* the same with LEAD open, as in the half tick before the coarse hold
alter Vlead dc = 0
alter Vt_k acmag=1
ac dec 20 1k 10g
set plot_v = $curplot
let vv = v(t_k)
let iv = i(Vt_k)
alter Vt_k acmag=0
alter It_k acmag=1
ac dec 20 1k 10g
alter It_k acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_k), i(Vt_k))
wrdata loop_coarse_nolead_890.txt loop
alter Vlead dc = $vddv
alter IX dc = 0

* code 15 fine loop: coarse switch open, gate held
alter VGC dc = $gcv
alter Vcoarse dc = 0
alter Vlead dc = 0
alter VCOARSEI dc = 0
alter Vfrst dc = 0
alter Vt_x acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(t_x)
let iv = i(Vt_x)
alter Vt_x acmag=0
alter It_x acmag=1
ac dec 20 100 1g
alter It_x acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_x), i(Vt_x))
wrdata loop_fine_15.txt loop

* code 15 driving the electrode through SK
alter VGSX dc = 0
alter VGSK dc = $vstimv
op
let tmp = v(VDD) - v(CGA)
set margin_electrode_15 = $&tmp
alter Vt_cg acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(t_cg)
let iv = i(Vt_cg)
alter Vt_cg acmag=0
alter It_cg acmag=1
ac dec 20 100 1g
alter It_cg acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_cg), i(Vt_cg))
wrdata loop_cascode_electrode_15.txt loop

* code 2 sampling
alter Vc0 dc = 0
alter Vc1 dc = $vddv
alter Vc2 dc = 0
alter Vc3 dc = 0
alter Vcoarse dc = $vddv
alter Vlead dc = $vddv
alter VCOARSEI dc = 2.5
alter Vfrst dc = $vddv
alter VFINEI dc = 2.5
alter VGSX dc = $vstimv
alter VGSK dc = 0
op
let tmp = v(GC)
set gcv = $&tmp
let tmp = v(VDD) - v(CGA)
set margin_sampling_2 = $&tmp

* code 2 fine loop
alter VGC dc = $gcv
alter Vcoarse dc = 0
alter Vlead dc = 0
alter VCOARSEI dc = 0
alter Vfrst dc = 0
alter Vt_x acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(t_x)
let iv = i(Vt_x)
alter Vt_x acmag=0
alter It_x acmag=1
ac dec 20 100 1g
alter It_x acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_x), i(Vt_x))
wrdata loop_fine_2.txt loop

* code 1 sampling
alter Vc0 dc = $vddv
alter Vc1 dc = 0
alter Vc2 dc = 0
alter Vc3 dc = 0
alter Vcoarse dc = $vddv
alter Vlead dc = $vddv
alter VCOARSEI dc = 2.5
alter Vfrst dc = $vddv
alter VFINEI dc = 2.5
alter VGSX dc = $vstimv
alter VGSK dc = 0
op
let tmp = v(GC)
set gcv = $&tmp
let tmp = v(VDD) - v(CGA)
set margin_sampling_1 = $&tmp
alter Vt_k acmag=1
ac dec 20 1k 10g
set plot_v = $curplot
let vv = v(t_k)
let iv = i(Vt_k)
alter Vt_k acmag=0
alter It_k acmag=1
ac dec 20 1k 10g
alter It_k acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_k), i(Vt_k))
wrdata loop_coarse_1.txt loop
alter Vt_cg acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(t_cg)
let iv = i(Vt_cg)
alter Vt_cg acmag=0
alter It_cg acmag=1
ac dec 20 100 1g
alter It_cg acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_cg), i(Vt_cg))
wrdata loop_cascode_sampling_1.txt loop

* code 1 fine loop
alter VGC dc = $gcv
alter Vcoarse dc = 0
alter Vlead dc = 0
alter VCOARSEI dc = 0
alter Vfrst dc = 0
alter Vt_x acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(t_x)
let iv = i(Vt_x)
alter Vt_x acmag=0
alter It_x acmag=1
ac dec 20 100 1g
alter It_x acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_x), i(Vt_x))
wrdata loop_fine_1.txt loop

* code 1 driving the electrode through SK
alter VGSX dc = 0
alter VGSK dc = $vstimv
alter Vt_cg acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(t_cg)
let iv = i(Vt_cg)
alter Vt_cg acmag=0
alter It_cg acmag=1
ac dec 20 100 1g
alter It_cg acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_cg), i(Vt_cg))
wrdata loop_cascode_electrode_1.txt loop

* leakage buffer at the lowest coarse and the highest fine stored level
alter VBIN dc = 0.5
alter Vt_b acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(t_b)
let iv = i(Vt_b)
alter Vt_b acmag=0
alter It_b acmag=1
ac dec 20 100 1g
alter It_b acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_b), i(Vt_b))
wrdata loop_buffer_50.txt loop
alter VBIN dc = 1.3
alter Vt_b acmag=1
ac dec 20 100 1g
set plot_v = $curplot
let vv = v(t_b)
let iv = i(Vt_b)
alter Vt_b acmag=0
alter It_b acmag=1
ac dec 20 100 1g
alter It_b acmag=0
let loop = tian({$plot_v}.vv, {$plot_v}.iv, v(t_b), i(Vt_b))
wrdata loop_buffer_130.txt loop

* regulation amplifier: least room between the cascode gate and VDD
let margins = vector(5)
let margins[0] = $margin_sampling_1
let margins[1] = $margin_sampling_2
let margins[2] = $margin_sampling_15
let margins[3] = $margin_electrode_15
let margins[4] = $margin_890
let reg_margin_v = vecmin(margins)
echo "reg_margin_v = $&reg_margin_v"
.endc
.end
