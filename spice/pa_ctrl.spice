.subckt pa_ctrl CLK_CAL DEC RST_N START OVR_EN OVR0 OVR1 OVR2 OVR3 OVR_T0 OVR_T1 B0 B1 B2 B3 T0 T1 LAT_EN DONE VDD VSS

* input buffers
xbuf_clk CLK_CAL VSS VSS VDD VDD clk_cell sky130_fd_sc_hd__clkbuf_2
xbuf_dec DEC VSS VSS VDD VDD dec_cell sky130_fd_sc_hd__buf_2
xbuf_rst RST_N VSS VSS VDD VDD rst_n_cell sky130_fd_sc_hd__buf_2
xbuf_start START VSS VSS VDD VDD start_cell sky130_fd_sc_hd__buf_2
xbuf_ovr_en OVR_EN VSS VSS VDD VDD ovr_en_cell sky130_fd_sc_hd__buf_2
xbuf_ovr3 OVR3 VSS VSS VDD VDD ovr3_cell sky130_fd_sc_hd__buf_2
xbuf_ovr2 OVR2 VSS VSS VDD VDD ovr2_cell sky130_fd_sc_hd__buf_2
xbuf_ovr1 OVR1 VSS VSS VDD VDD ovr1_cell sky130_fd_sc_hd__buf_2
xbuf_ovr0 OVR0 VSS VSS VDD VDD ovr0_cell sky130_fd_sc_hd__buf_2
xbuf_ovr_t1 OVR_T1 VSS VSS VDD VDD ovr_t1_cell sky130_fd_sc_hd__buf_2
xbuf_ovr_t0 OVR_T0 VSS VSS VDD VDD ovr_t0_cell sky130_fd_sc_hd__buf_2

* analog to digital
acell [clk_cell rst_n_cell start_cell ovr_en_cell ovr3_cell ovr2_cell ovr1_cell ovr0_cell ovr_t1_cell ovr_t0_cell dec_cell]
+ [clk_d rst_n_d start_d ovr_en_d ovr3_d ovr2_d ovr1_d ovr0_d ovr_t1_d ovr_t0_d dec_d] pa_ctrl_sense
.model pa_ctrl_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* calibration logic, compiled from rtl/pa_cal.sv by make rtl
* the first node of each list is the top bit of the wrapper's vector
acal [clk_d rst_n_d start_d ovr_en_d ovr3_d ovr2_d ovr1_d ovr0_d ovr_t1_d ovr_t0_d dec_d]
+ [b3_d b2_d b1_d b0_d t1_d t0_d lat_en_d done_d] pa_ctrl_logic
.model pa_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pa_cal"] delay=100p

* digital to analog
adrive [b3_d b2_d b1_d b0_d t1_d t0_d lat_en_d done_d] [b3_a b2_a b1_a b0_a t1_a t0_a lat_en_a done_a] pa_ctrl_drive
.model pa_ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* output buffers
xbits b3_a b2_a b1_a b0_a t1_a t0_a B3 B2 B1 B0 T1 T0 VDD VSS pa_ctrl_bits
xbuf_lat lat_en_a VSS VSS VDD VDD LAT_EN sky130_fd_sc_hd__buf_2
xbuf_done done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends

.subckt pa_ctrl_bits B3_IN B2_IN B1_IN B0_IN T1_IN T0_IN B3 B2 B1 B0 T1 T0 VDD VSS
* one buf_16 for every two bank units (one for B0) and for every trim section, so that each bit
* reaches 90 % of VDD within 0.5 ns at ss_cold; a buf_2 on B3's eight units took 2 to 3 ns and
* left the bank at a low code through a step
* each group of buf_16 shares its input and output, so it is one pa_buf16 of that many cells
xbuf_b3 B3_IN B3 VDD VSS pa_buf16 cells=4
xbuf_b2 B2_IN B2 VDD VSS pa_buf16 cells=2
xbuf_b1 B1_IN B1 VDD VSS pa_buf16 cells=1
xbuf_b0 B0_IN B0 VDD VSS pa_buf16 cells=1
xbuf_t1 T1_IN T1 VDD VSS pa_buf16 cells=2
xbuf_t0 T0_IN T0 VDD VSS pa_buf16 cells=1
.ends

* the kit's sky130_fd_sc_hd__buf_16, `cells` of them side by side: its 44 transistors are 6 + 6
* input and 16 + 16 output fingers of one size each, with no junction areas given, so each group
* is one device of that many fingers (m). The same circuit in 4 devices in place of 44 a cell: the
* cal deck solves 310 devices in place of 750, and 100 ns of it took 6 in place of 16 minutes at
* the typical corner. The buffer's test holds its edges to the kit cell's within 0.1 ps.
.subckt pa_buf16 A X VDD VSS cells=1
xin  mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={6*cells}
xip  mid A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m={6*cells}
xon  X mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={16*cells}
xop  X mid VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m={16*cells}
.ends
