pa: whole core at a forced code, 40 ns
.include $ROOT/benches/stage.inc
.param code=8 t_en=3n

* forced code through kit buffers
vb0 b0_src 0 {vdd*(code-2*floor(code/2))}
vb1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
xbb0 b0_src 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbb1 b1_src 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb2 b2_src 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb3 b3_src 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
vlat lat_src 0 0
xblat lat_src 0 0 vdd vdd lat_en sky130_fd_sc_hd__buf_2

xcore rf_in en b0 b1 b2 b3 lat_en dec clk_cal drain vd vdd 0 pa_core

* next stages of the core's logic outputs
xldec dec 0 0 vdd vdd dec_load sky130_fd_sc_hd__buf_2
xlclk clk_cal 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_1

.save v(out) v(drain) v(xcore.gate) i(vdrain) i(vdd)
.tran 1p 40n 0 2p

.meas tran vpk_v max v(drain)
.meas tran t_on when v(xcore.gate)=vth rise=last
.meas tran t_off when v(xcore.gate)=vth fall=last
.meas tran on_fraction param='(t_off-t_on)*f0-floor((t_off-t_on)*f0)'
.meas tran v_on find v(drain) when v(xcore.gate)=vth rise=last
.meas tran v_on_mv param='1000*v_on'

.control
run
let idrain = -i(vdrain)
let isupply = -i(vdd)
wrdata pa.dat v(out) idrain isupply
.endc
.end
