* channel: channel_core with the sequencer and trim search, its bridges and kit buffers
* The sequencer runs in Icarus through d_cosim; the deck defines its model stim_ctrl_cosim.
.subckt channel VDD VSS VSTIM VREF VRET ELEC CLK RST_N EN CODE0 CODE1 CODE2 CODE3
+ CAL_DONE CAL_FAULT

* One threshold, so that no sample reaches the logic as an unknown. Verilog takes 0 to x
* and x to 1 as two edges, so an unknown on the clock would step the sequencer twice.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* input buffers
Xin_clk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__buf_2
Xin_rst RST_N VSS VSS VDD VDD rst_b sky130_fd_sc_hd__buf_2
Xin_en EN VSS VSS VDD VDD en_b sky130_fd_sc_hd__buf_2
Xin_c0 CODE0 VSS VSS VDD VDD c0_b sky130_fd_sc_hd__buf_2
Xin_c1 CODE1 VSS VSS VDD VDD c1_b sky130_fd_sc_hd__buf_2
Xin_c2 CODE2 VSS VSS VDD VDD c2_b sky130_fd_sc_hd__buf_2
Xin_c3 CODE3 VSS VSS VDD VDD c3_b sky130_fd_sc_hd__buf_2
Xin_cmp cmp VSS VSS VDD VDD cmp_b sky130_fd_sc_hd__buf_2
Xin_ok vok VSS VSS VDD VDD vok_b sky130_fd_sc_hd__buf_2

* sequencer
Ain [clk_b rst_b en_b c0_b c1_b c2_b c3_b cmp_b vok_b]
+ [d_clk d_rst d_en d_c0 d_c1 d_c2 d_c3 d_cmp d_vok] to_logic
Actl [d_clk d_rst d_en d_c0 d_c1 d_c2 d_c3 d_cmp d_vok]
+ [d_on d_sx d_sd d_sk d_sa d_sr d_ss d_coarse d_fine d_frst d_lead d_trim_on d_half d_strobe
+ d_dc0 d_dc1 d_dc2 d_dc3 d_t0 d_t1 d_t2 d_t3 d_t4 d_done d_fault] stim_ctrl_cosim
Aout [d_on d_sx d_sd d_sk d_sa d_sr d_ss d_coarse d_fine d_frst d_lead d_trim_on d_half d_strobe
+ d_dc0 d_dc1 d_dc2 d_dc3 d_t0 d_t1 d_t2 d_t3 d_t4 d_done d_fault]
+ [on_l sx_l sd_l sk_l sa_l sr_l ss_l coarse_l fine_l frst_l lead_l trim_on_l half_l strobe_l
+ dc0_l dc1_l dc2_l dc3_l t0_l t1_l t2_l t3_l t4_l done_l fault_l] to_analog

* output buffers
Xo_on on_l VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
Xo_sx sx_l VSS VSS VDD VDD sx sky130_fd_sc_hd__buf_2
Xo_sd sd_l VSS VSS VDD VDD sd sky130_fd_sc_hd__buf_2
Xo_sk sk_l VSS VSS VDD VDD sk sky130_fd_sc_hd__buf_2
Xo_sa sa_l VSS VSS VDD VDD sa sky130_fd_sc_hd__buf_2
Xo_sr sr_l VSS VSS VDD VDD sr sky130_fd_sc_hd__buf_2
Xo_ss ss_l VSS VSS VDD VDD ss sky130_fd_sc_hd__buf_2
Xo_coarse coarse_l VSS VSS VDD VDD coarse sky130_fd_sc_hd__buf_2
Xo_fine fine_l VSS VSS VDD VDD fine sky130_fd_sc_hd__buf_2
Xo_frst frst_l VSS VSS VDD VDD frst sky130_fd_sc_hd__buf_2
Xo_lead lead_l VSS VSS VDD VDD lead sky130_fd_sc_hd__buf_2
Xo_trim trim_on_l VSS VSS VDD VDD trim_on sky130_fd_sc_hd__buf_2
Xo_half half_l VSS VSS VDD VDD half sky130_fd_sc_hd__buf_2
Xo_strobe strobe_l VSS VSS VDD VDD strobe sky130_fd_sc_hd__buf_2
Xo_dc0 dc0_l VSS VSS VDD VDD dc0 sky130_fd_sc_hd__buf_2
Xo_dc1 dc1_l VSS VSS VDD VDD dc1 sky130_fd_sc_hd__buf_2
Xo_dc2 dc2_l VSS VSS VDD VDD dc2 sky130_fd_sc_hd__buf_2
Xo_dc3 dc3_l VSS VSS VDD VDD dc3 sky130_fd_sc_hd__buf_2
Xo_t0 t0_l VSS VSS VDD VDD t0 sky130_fd_sc_hd__buf_2
Xo_t1 t1_l VSS VSS VDD VDD t1 sky130_fd_sc_hd__buf_2
Xo_t2 t2_l VSS VSS VDD VDD t2 sky130_fd_sc_hd__buf_2
Xo_t3 t3_l VSS VSS VDD VDD t3 sky130_fd_sc_hd__buf_2
Xo_t4 t4_l VSS VSS VDD VDD t4 sky130_fd_sc_hd__buf_2
Xo_done done_l VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
Xo_fault fault_l VSS VSS VDD VDD CAL_FAULT sky130_fd_sc_hd__buf_2

Xcore VDD VSS VSTIM VREF VRET ELEC on sx sd sk sa sr ss coarse fine frst lead trim_on half strobe
+ dc0 dc1 dc2 dc3 t0 t1 t2 t3 t4 cmp vok channel_core

* wire from the logic to the analog core
Cw_on on VSS 50f
Cw_sx sx VSS 50f
Cw_sd sd VSS 50f
Cw_sk sk VSS 50f
Cw_sa sa VSS 50f
Cw_sr sr VSS 50f
Cw_ss ss VSS 50f
Cw_coarse coarse VSS 50f
Cw_fine fine VSS 50f
Cw_frst frst VSS 50f
Cw_lead lead VSS 50f
Cw_trim_on trim_on VSS 50f
Cw_half half VSS 50f
Cw_strobe strobe VSS 50f
Cw_t0 t0 VSS 50f
Cw_t1 t1 VSS 50f
Cw_t2 t2 VSS 50f
Cw_t3 t3 VSS 50f
Cw_t4 t4 VSS 50f
.ends channel
