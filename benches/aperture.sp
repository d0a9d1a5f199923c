aperture: effective sampling instant of the drain sign latch's track-and-hold
* the real clock path: carrier into pa_drv, its TAP into the latch's replica, pa_drv_out into
* the switch gate, and the divider's CLK_CAL arming one hold a period
* the drain is a ramp through each carrier period, centred on the switch gate's 10 % crossing,
* plus a class-E-like hump in the off half. The held difference SNS_H - REF_H at four drains,
* slope up and down, then both again 20 ps later, gives the instant at which the ramp was held,
* with the sense divider's gain, the hold's pedestal, the hump and the bias's settling cancelled.
.param period={1/2.44e9}
.param t_center=0.3n slope=1e9 shift=0
.param tstop=46n

* supplies, VDD through 1 ohm
vsup sup 0 {vdd}
rsup sup vdd 1
vone one 0 {vdd}
vvd vd 0 {vdrain}

* carrier from 50 ohm with 30 ps edges
vrf rf_src 0 pulse(0 {vdd} 0.1n 30p 30p {period/2-30p} {period})
rrf rf_src rf_in 50

* enables through kit buffers
xen one 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlen one 0 0 vdd vdd lat_en sky130_fd_sc_hd__buf_2

xdrv rf_in en g_pre tap ck_div vdd 0 pa_drv
xdrv_out g_pre gate vdd 0 pa_drv_out
xsw drain gate 0 pa_sw
xdiv ck_div en clk_cal vdd 0 pa_div16
xsense drain sns ref en vd vdd 0 pa_sense
xlatch sns ref tap clk_cal lat_en dec vdd 0 pa_latch
xdec dec 0 0 vdd vdd dec_buf sky130_fd_sc_hd__buf_2

* est. wire, as in the core
cw_gate gate 0 60f
cw_pre g_pre 0 20f
cw_ck ck_div 0 10f
cw_sns sns 0 5f
cw_ref ref 0 5f
cw_dec dec 0 2f

* drain waveform, the ramp's phase PHI in periods from the centre, -0.5 to 0.5
* the hump 2 vdrain sin(pi phi)^2 has no slope at the centre and keeps the mean at vdrain
* the drain starts at vdrain, so that the sense network's mean and level nodes start settled and
* SNS sits at its working level (about 0.27 V at tt) at each hold, where the switches open
* the 1 mohm source holds the drain within about 1 mV of the waveform while the switch conducts
.func saw(t) {t - t_center - shift - period*floor((t - t_center - shift)/period + 0.5)}
bdrain drain_src 0 v={vdrain + min(1, time/1n)*(slope*saw(time) + 2*vdrain*pow(sin(pi*saw(time)/period), 2) - vdrain)}
rdrain drain_src drain 1m

.save v(gate) v(vdd) v(drain) v(dec) v(xlatch.trk_b) v(xlatch.sns_h) v(xlatch.ref_h)
.tran 1p {tstop} 0 2p

.control
* short run to find the gate's 10 % crossing, the ramp's centre
tran 1p 2.5n
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let gate_start = 0.1*vdd_end
meas tran t_gate when v(gate)=$&gate_start rise=last
set center = "$&t_gate"
alterparam t_center = $center

* each run's figures are kept in shell variables, because every run opens a new plot
set gate_phase = 0

* run 0: slope up
alterparam slope = 1e+09
alterparam shift = 0
reset
run
let period = 1/2.44e9
let t_center = $center
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let hold_done = 0.9*vdd_end
let gate_start = 0.1*vdd_end
let sum_held = 0
let sum_phase = 0
let dheld = v(xlatch.sns_h) - v(xlatch.ref_h)
* the first five holds after 8 ns, past the start-up's stray holds
let n = 1
while n <= 5
  meas tran t_hold when v(xlatch.trk_b)=$&hold_done rise=$&n td=8n
  meas tran dv find dheld at=$&t_hold
  let sum_held = sum_held + dv
  let t_from = t_hold - 0.6*period
  meas tran t_g when v(gate)=$&gate_start rise=1 td=$&t_from
  let sum_phase = sum_phase + t_g - t_center - period*floor((t_g - t_center)/period + 0.5)
  let n = n + 1
end
let held = sum_held/5
set held0 = "$&held"
let gate_phase = sum_phase/5
set gate_phase = "$&gate_phase"

* run 1: slope down
alterparam slope = -1e+09
alterparam shift = 0
reset
run
let period = 1/2.44e9
let t_center = $center
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let hold_done = 0.9*vdd_end
let gate_start = 0.1*vdd_end
let sum_held = 0
let sum_phase = 0
let dheld = v(xlatch.sns_h) - v(xlatch.ref_h)
* the first five holds after 8 ns, past the start-up's stray holds
let n = 1
while n <= 5
  meas tran t_hold when v(xlatch.trk_b)=$&hold_done rise=$&n td=8n
  meas tran dv find dheld at=$&t_hold
  let sum_held = sum_held + dv
  let t_from = t_hold - 0.6*period
  meas tran t_g when v(gate)=$&gate_start rise=1 td=$&t_from
  let sum_phase = sum_phase + t_g - t_center - period*floor((t_g - t_center)/period + 0.5)
  let n = n + 1
end
let held = sum_held/5
set held1 = "$&held"

* run 2: slope up, 20 ps later
alterparam slope = 1e+09
alterparam shift = 2e-11
reset
run
let period = 1/2.44e9
let t_center = $center
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let hold_done = 0.9*vdd_end
let gate_start = 0.1*vdd_end
let sum_held = 0
let sum_phase = 0
let dheld = v(xlatch.sns_h) - v(xlatch.ref_h)
* the first five holds after 8 ns, past the start-up's stray holds
let n = 1
while n <= 5
  meas tran t_hold when v(xlatch.trk_b)=$&hold_done rise=$&n td=8n
  meas tran dv find dheld at=$&t_hold
  let sum_held = sum_held + dv
  let t_from = t_hold - 0.6*period
  meas tran t_g when v(gate)=$&gate_start rise=1 td=$&t_from
  let sum_phase = sum_phase + t_g - t_center - period*floor((t_g - t_center)/period + 0.5)
  let n = n + 1
end
let held = sum_held/5
set held2 = "$&held"

* run 3: slope down, 20 ps later
alterparam slope = -1e+09
alterparam shift = 2e-11
reset
run
let period = 1/2.44e9
let t_center = $center
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let hold_done = 0.9*vdd_end
let gate_start = 0.1*vdd_end
let sum_held = 0
let sum_phase = 0
let dheld = v(xlatch.sns_h) - v(xlatch.ref_h)
* the first five holds after 8 ns, past the start-up's stray holds
let n = 1
while n <= 5
  meas tran t_hold when v(xlatch.trk_b)=$&hold_done rise=$&n td=8n
  meas tran dv find dheld at=$&t_hold
  let sum_held = sum_held + dv
  let t_from = t_hold - 0.6*period
  meas tran t_g when v(gate)=$&gate_start rise=1 td=$&t_from
  let sum_phase = sum_phase + t_g - t_center - period*floor((t_g - t_center)/period + 0.5)
  let n = n + 1
end
let held = sum_held/5
set held3 = "$&held"

* the hump is the same in runs 0 and 1 (2 and 3), so each difference is the ramp alone:
* held0 - held1 = 2 k s (ts - tc) and held2 - held3 = 2 k s (ts - tc - 20 ps)
let dt_shift = 20e-12
let ks = (($held0 - $held1) - ($held2 - $held3))/(2*dt_shift)
let sample_phase = ($held0 - $held1)/(2*ks)
let gate_phase = $gate_phase
let lead_ps = 1e12*(gate_phase - sample_phase)
let k = ks/1e9
let gate_phase_ps = 1e12*gate_phase
let sample_phase_ps = 1e12*sample_phase
print gate_phase_ps sample_phase_ps k
echo "lead_ps = $&lead_ps"
.endc
.end
