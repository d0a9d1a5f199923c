pa: whole core at a forced code, 40 ns
.include $ROOT/benches/stage.inc
.include $ROOT/benches/turn_on.inc
.param code=8 trim=1 t_en=3n
* latch_on=1 enables the sign path 2 ns after EN, so that the run also gives the latch's reading
* of the forced code's drain (at its first hold after 28 ns); 0 leaves LAT_EN low, as after
* calibration
.param latch_on=0
* largest time step: 2 ps for the drain at turn-on; the model and gap benches, which read output
* power and efficiency, set 5 ps
.param tmax=2p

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
vlat lat_src 0 pwl(0 0 {t_en+2n} 0 {t_en+2.1n} {vdd*latch_on})
xblat lat_src 0 0 vdd vdd lat_en sky130_fd_sc_hd__buf_2

xcore rf_in en b0 b1 b2 b3 t0 t1 lat_en dec clk_cal drain node_a out vd vdd 0 pa_core

* next stages of the core's logic outputs
xldec dec 0 0 vdd vdd dec_load sky130_fd_sc_hd__buf_2
xlclk clk_cal 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_1

.save v(out) v(drain) v(xcore.gate) v(vdd) i(vdrain) i(vdd) i(vth_drain)
.save v(node_a) v(xcore.xltrim.xs0.plate) v(xcore.xltrim.xs1.plate) v(xcore.xltrim.xs2.plate)
.save v(dec) v(xcore.xlatch.trk) v(xcore.sns) v(xcore.ref) v(xcore.xlatch.sns_h) v(xcore.xlatch.ref_h) v(lat_en)
.tran 1p 40n 0 {tmax}

.control
* the switch's threshold from DC sweeps of its copy, before the transient: its current with the
* gate at VDD, then 1 % of that found on a 50 mV sweep and again on a 5 mV one 50 mV either side;
* each point solves the whole core, so 59 points in place of one sweep's 400 save about a minute
let vdd_level = @vth_gate[dc]
dc vth_gate $&vdd_level $&vdd_level 1
let ion = -i(vth_drain)
print ion
let ith_on = 0.01*ion
set ith_on = "$&ith_on"
dc vth_gate 0 $&vdd_level 50m
let ith = -i(vth_drain)
meas dc vth_near when ith=$ith_on
let from = vth_near - 50m
let to = vth_near + 50m
set from = "$&from"
set to = "$&to"
dc vth_gate $from $to 5m
let ith = -i(vth_drain)
meas dc vth_sw when ith=$ith_on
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
* the latch's reading at its first hold after 28 ns, when the sense has settled at every corner:
* DEC 4.5 ns later (1 reads the drain above 0 V; the slowest decision takes 3.5 ns), SNS - REF at the
* gate's 10 % crossing before the hold and as held 20 ps after the lock; their difference is the
* track-and-hold's error at the latch's input (about 0.45 of the drain's, the sense's ratio)
let lat_end = v(lat_en)[length(v(lat_en)) - 1]
if lat_end > 0.5*v(vdd)[length(v(vdd)) - 1]
  let trk_mid = 0.5*v(vdd)[length(v(vdd)) - 1]
  meas tran t_hold when v(xcore.xlatch.trk)=$&trk_mid fall=1 td=28n
  let t_from = t_hold - 0.6/2.44e9
  meas tran t_g when v(xcore.gate)=$&gate_start rise=1 td=$&t_from
  let dsns = v(xcore.sns) - v(xcore.ref)
  let dheld = v(xcore.xlatch.sns_h) - v(xcore.xlatch.ref_h)
  let t_after = t_hold + 20e-12
  meas tran sns_at_g find dsns at=$&t_g
  meas tran sns_held find dheld at=$&t_after
  meas tran drain_at_g find v(drain) at=$&t_g
  let t_dec = t_hold + 4.5e-9
  meas tran dec_v find v(dec) at=$&t_dec
  let dec_read = dec_v gt trk_mid
  let sns_at_g_mv = 1000*sns_at_g
  let sns_held_mv = 1000*sns_held
  let hold_error_mv = 1000*(sns_held - sns_at_g)
  let drain_read_mv = 1000*drain_at_g
  print dec_read sns_at_g_mv sns_held_mv hold_error_mv drain_read_mv
end
.endc
.end
