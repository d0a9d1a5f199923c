sense: drain sense bias from EN's rise, whole core at a forced code
.include $ROOT/benches/stage.inc
.param code=8 trim=1 t_en=5n t_run=130n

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

* the latch is armed with EN, earlier than the calibration arms it, so that all its kickback
* on SNS and REF is in the bias
xblat en_src 0 0 vdd vdd lat_en sky130_fd_sc_hd__buf_2

xcore rf_in en b0 b1 b2 b3 t0 t1 lat_en dec clk_cal drain node_a out vd vdd 0 pa_core

* next stages of the core's logic outputs
xldec dec 0 0 vdd vdd dec_load sky130_fd_sc_hd__buf_2
xlclk clk_cal 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_1

.csparam t_en={t_en}
.save v(drain) v(vd) v(xcore.gate) v(xcore.xlatch.trk) v(xcore.sns) v(xcore.ref) v(xcore.xsense.mean) v(xcore.xsense.level) v(vdd)
* 5 ps steps: the bias at each hold moves by about 0.2 mV against 2 ps, and the settling time by
* under 0.1 ps (typical corner), in half the time
.tran 2p {t_en+t_run} 0 5p

.control
run
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let gate_start = vdd_end/10

* bias error at the latch input, SNS - REF less k = 9/20 of the drain, at each turn-on the latch
* holds (the gate's 10 % crossing before TRK's fall); the turn-ons between holds carry the
* latch's own kickback, which has died out by the next hold
let bias = v(xcore.sns) - v(xcore.ref) - 0.45*v(drain)
let period = 1/2.44e9
let trk_mid = 0.5*vdd_end
let t_end = time[length(time) - 1]
let limit = 5e-3
let holds = floor((t_end - t_en)/(16*period)) - 1
let settled_from = -1
let bias_40_mv = 0
let bias_60_mv = 0
let found_40 = 0
let found_60 = 0
let n = 1
while n <= holds
  meas tran t_hold when v(xcore.xlatch.trk)=$&trk_mid fall=$&n td=$&t_en
  let t_from = t_hold - 0.6*period
  meas tran t_on when v(xcore.gate)=$&gate_start rise=1 td=$&t_from
  meas tran bias_on find bias at=$&t_on
  if t_on - t_en >= 40e-9
    if found_40 = 0
      let bias_40_mv = 1e3*bias_on
      let found_40 = 1
    end
  end
  if t_on - t_en >= 60e-9
    if found_60 = 0
      let bias_60_mv = 1e3*bias_on
      let found_60 = 1
    end
  end
  if abs(bias_on) >= limit
    let settled_from = -1
  else
    if settled_from < 0
      let settled_from = t_on
    end
  end
  let n = n + 1
end
let bias_end_mv = 1e3*bias_on

* a bias that never settles reads as the whole run, 130 ns, which fails the row
let settle_ns = 1e9*(t_end - t_en)
if settled_from > 0
  let settle_ns = 1e9*(settled_from - t_en)
end

* mean and level against their settled values at EN and 40 ns on
meas tran vd_v find v(vd) at=$&t_end
let t_40 = t_en + 40e-9
meas tran mean_en_v find v(xcore.xsense.mean) at=$&t_en
meas tran level_en_v find v(xcore.xsense.level) at=$&t_en
meas tran mean_40_v find v(xcore.xsense.mean) at=$&t_40
meas tran level_40_v find v(xcore.xsense.level) at=$&t_40
meas tran drain_mean_v avg v(drain) from=$&t_en to=$&t_end

print holds bias_40_mv bias_60_mv bias_end_mv settle_ns
.endc
.end
