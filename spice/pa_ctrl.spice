.subckt pa_ctrl CLK_CAL DEC RST_N START OVR_EN OVR0 OVR1 OVR2 OVR3 B0 B1 B2 B3 LAT_EN DONE VDD VSS

* input buffers
xbuf_clk CLK_CAL VSS VSS VDD VDD clk_cell sky130_fd_sc_hd__clkbuf_2
xbuf_dec DEC VSS VSS VDD VDD dec_cell sky130_fd_sc_hd__buf_2

* analog to digital
acell [clk_cell dec_cell] [clk_d dec_d] pa_ctrl_sense
apins [RST_N START OVR_EN OVR3 OVR2 OVR1 OVR0] [rst_n_d start_d ovr_en_d ovr3_d ovr2_d ovr1_d ovr0_d] pa_ctrl_sense
.model pa_ctrl_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* calibration logic, compiled from rtl/pa_cal.sv by make rtl
* the first node of each list is the top bit of the wrapper's vector
acal [clk_d rst_n_d start_d ovr_en_d ovr3_d ovr2_d ovr1_d ovr0_d dec_d] [b3_d b2_d b1_d b0_d lat_en_d done_d] pa_ctrl_logic
.model pa_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pa_cal"] delay=100p

* digital to analog
adrive [b3_d b2_d b1_d b0_d lat_en_d done_d] [b3_a b2_a b1_a b0_a lat_en_a done_a] pa_ctrl_drive
.model pa_ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* output buffers
xbuf_b3 b3_a VSS VSS VDD VDD B3 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_a VSS VSS VDD VDD B2 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_a VSS VSS VDD VDD B1 sky130_fd_sc_hd__buf_2
xbuf_b0 b0_a VSS VSS VDD VDD B0 sky130_fd_sc_hd__buf_2
xbuf_lat lat_en_a VSS VSS VDD VDD LAT_EN sky130_fd_sc_hd__buf_2
xbuf_done done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends
