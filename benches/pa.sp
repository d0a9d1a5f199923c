pa: whole core at a forced code, 40 ns
.include $ROOT/benches/stage.inc
.include $ROOT/benches/turn_on.inc
.param code=8 trim=1 t_en=3n

* forced code and trim through kit buffers
vb0 b0_src 0 {vdd*(code-2*floor(code/2))}
vb1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
xbb0 b0_src 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbb1 b1_src 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb2 b2_src 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb3 b3_src 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
vt0 t0_src 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1_src 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
xbt0 t0_src 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbt1 t1_src 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
vlat lat_src 0 0
xblat lat_src 0 0 vdd vdd lat_en sky130_fd_sc_hd__buf_2

xcore rf_in en b0 b1 b2 b3 t0 t1 lat_en dec clk_cal drain node_a out vd vdd 0 pa_core

* next stages of the core's logic outputs
xldec dec 0 0 vdd vdd dec_load sky130_fd_sc_hd__buf_2
xlclk clk_cal 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_1

.save v(out) v(drain) v(xcore.gate) v(vdd) i(vdrain) i(vdd) i(vth_drain)
.save v(node_a) v(xcore.xltrim.xs0.plate) v(xcore.xltrim.xs1.plate) v(xcore.xltrim.xs2.plate)
.tran 1p 40n 0 2p

.control
* the switch's threshold from a DC sweep of its copy, before the transient
let vdd_level = @vth_gate[dc]
dc vth_gate 0 2 5m
let ith = -i(vth_drain)
meas dc ion find ith at=$&vdd_level
let ith_on = 0.01*ion
meas dc vth_sw when ith=$&ith_on
set vth = "$&vth_sw"
run
meas tran vpk_v max v(drain)
* the gate's extremes over the whole run
meas tran gate_peak_v max v(xcore.gate)
meas tran gate_min_v min v(xcore.gate)
* the trim switches' terminals: node a and each section's plate (bit 0, then bit 1's two)
meas tran trim_a_max_v max v(node_a)
meas tran trim_a_min_v min v(node_a)
meas tran trim_plate0_max_v max v(xcore.xltrim.xs0.plate)
meas tran trim_plate0_min_v min v(xcore.xltrim.xs0.plate)
meas tran trim_plate1_max_v max v(xcore.xltrim.xs1.plate)
meas tran trim_plate1_min_v min v(xcore.xltrim.xs1.plate)
meas tran trim_plate2_max_v max v(xcore.xltrim.xs2.plate)
meas tran trim_plate2_min_v min v(xcore.xltrim.xs2.plate)
* on-fraction and the drain's voltage at turn-on, both at the switch's threshold
meas tran t_on when v(xcore.gate)=$vth rise=last
meas tran t_off when v(xcore.gate)=$vth fall=last
meas tran v_on find v(drain) when v(xcore.gate)=$vth rise=last
* and where the gate starts to rise (a tenth of VDD), the sign path's hold instant
let gate_start = v(vdd)[length(v(vdd)) - 1] / 10
meas tran v_start find v(drain) when v(xcore.gate)=$&gate_start rise=last
* the drain's slope at turn-on tells the branch: falling there (negative) when C1 is on the
* rising branch of v_on against C1, rising again when the drain passed its minimum too early
let drain_slope = deriv(v(drain))
meas tran slope_on find drain_slope when v(xcore.gate)=$vth rise=last
let idrain = -i(vdrain)
let isupply = -i(vdd)
wrdata pa.dat v(out) idrain isupply
let on_time = t_off - t_on
if on_time < 0
  let on_time = on_time + 1/2.44e9
end
let on_fraction = on_time * 2.44e9
let v_on_mv = 1000 * v_on
let v_start_mv = 1000 * v_start
let vth_sw_v = $vth
let slope_on_mv_ps = slope_on * 1e-9
print on_fraction v_on_mv v_start_mv vth_sw_v slope_on_mv_ps
.endc
.end
