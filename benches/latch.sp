Drain sign latch: trip point with the real clock path and a class-E drain, found by a servo
* the carrier drives pa_drv, pa_drv_out and the switch; the divider's CLK_CAL arms one hold a
* period and the latch's replica takes pa_drv's TAP, as in the core
* the drain is the ideal class-E waveform (duty 0.5) with its turn-on at the switch gate's 10 %
* crossing, lifted to LVL at turn-on and scaled so that its mean stays at vdrain, as the choke
* holds it; LVL is the drain's voltage at turn-on
* a servo moves LVL down after each decision that reads the drain positive and up after each
* that reads it negative, in steps that shrink from 10 mV to about 0.3 mV, so LVL settles at the
* trip point and dithers about it; the last 16 decisions give the trip
* the latch has its own supply, so power_mw is the latch alone (replica, arming, hold, comparator)
.param period={1/2.44e9}
.param t_center=0.3n
.param ndec=48
.param tstart=8n
.param tstop={tstart + (ndec + 1)*16*period}
* drain slope through turn-on in mV/ps (0: the ideal drain, flat at turn-on); the servo's first
* step grows with it, so that its reach (about 16 first steps) covers the trip a slope moves
.param slope=0 tw=20p
* largest time step: 5 ps for the trip on a flat drain (the mismatch samples), which it moves by
* 0.6 mV against 2 ps (typical corner, nominal sample). The rows that read a sloped drain, where
* 1 ps is 10 to 25 mV, or the decision's timing, where 5 ps lets a decision balanced within
* 0.06 mV hang for 9.3 ns at ss_cold against 3.5 ns, set 2 ps
.param tmax=5p
* servo step per decision, 10 mV shrinking with a 100 ns time constant
.param step0={10m*(1 + slope/5)} tau_step=100n

* supplies through 1 ohm; the latch on its own
vsup sup 0 {vdd}
rsup sup vdd 1
vsupl supl 0 {vdd}
rsupl supl vddl 1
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
xlatch sns ref tap clk_cal lat_en dec vddl 0 pa_latch
xdec dec 0 0 vdd vdd dec_buf sky130_fd_sc_hd__buf_2

* est. wire, as in the core
cw_gate gate 0 60f
cw_pre g_pre 0 20f
cw_ck ck_div 0 10f
cw_sns sns 0 5f
cw_ref ref 0 5f
cw_dec dec 0 2f

* servo level: a 1 F integrator charged at +-step/(16 periods), off at the operating point
blv 0 lvl i={(time > tstart - 2n ? 1 : 0)*step0*exp(-time/tau_step)/(16*period)*(v(dec_buf) > 0.5*v(vdd) ? -1 : 1)}
clv lvl 0 1
rlv lvl 0 1e12

* drain: phase PH in periods from the turn-on, -0.5 to 0.5; off for PH < 0
* class-E off-state voltage pi VD (th - 3 pi/2 - pi/2 cos th - sin th), th = 2 pi (PH + 1)
* LVL + (1 - LVL/vdrain) times the waveform keeps the mean at vdrain for any LVL
* the drain starts at vdrain, so that the sense network's mean and level nodes start settled
* a sloped drain adds -slope*tau*exp(-(tau/tw)^2), tau from the turn-on: it falls through LVL at
* the turn-on at slope mV/ps and undershoots after it by 0.43*slope*tw (86 mV at 10 mV/ps); the
* bump is odd, so the mean is kept
.func ph(t) {(t - t_center - period*floor((t - t_center)/period + 0.5))/period}
.func vce(p) {p < 0 ? pi*vdrain*(2*pi*(p + 1) - 1.5*pi - 0.5*pi*cos(2*pi*(p + 1)) - sin(2*pi*(p + 1))) : 0}
.func bump(p) {-slope*1e9*p*period*exp(-(p*period/tw)^2)}
bdrain drain_src 0 v={vdrain + min(1, time/1n)*(v(lvl) + (1 - v(lvl)/vdrain)*vce(ph(time)) + bump(ph(time)) - vdrain)}
rdrain drain_src drain 1m

.save v(gate) v(vdd) v(dec) v(dec_buf) v(lvl) v(sns) v(ref) v(xlatch.trk) v(supl) i(vsupl)
.save v(clk_cal) v(xlatch.ev_b) v(xlatch.set_b) v(xlatch.reset_b)
.tran 1p {tstop} 0 {tmax}

.control
* short run to find the gate's 10 % crossing, the drain's turn-on
tran 1p 2.5n
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let gate_start = 0.1*vdd_end
meas tran t_gate when v(gate)=$&gate_start rise=last
set center = "$&t_gate"
alterparam t_center = $center
reset
run

let period = 1/2.44e9
let ndec = 48
let tstart = 8e-9
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let gate_start = 0.1*vdd_end
let trk_mid = 0.5*vdd_end
let dsns = v(sns) - v(ref)

* the lower of the comparator's two output inverters, which falls when either side has decided
let sr_low = 0.5*(v(xlatch.set_b) + v(xlatch.reset_b) - abs(v(xlatch.set_b) - v(xlatch.reset_b)))

* per decision: the lock (TRK's fall, just after the sample), the gate's 10 % crossing before it,
* and LVL and SNS - REF at that crossing; the decision time from the lock to the fall of the
* output inverter that sets or resets DEC one gate later, and the next CLK_CAL rise, where pa_cal
* takes DEC
let lv = vector(ndec)
let dx = vector(ndec)
let tdec = vector(ndec)
let tedge = vector(ndec)
let n = 0
while n < ndec
  let k1 = n + 1
  meas tran t_hold when v(xlatch.trk)=$&trk_mid fall=$&k1 td=8n
  let t_from = t_hold - 0.6*period
  meas tran t_g when v(gate)=$&gate_start rise=1 td=$&t_from
  meas tran lvl_n find v(lvl) at=$&t_g
  meas tran dx_n find dsns at=$&t_g
  meas tran t_ev when v(xlatch.ev_b)=$&trk_mid fall=1 td=$&t_hold
  meas tran t_sr when sr_low=$&trk_mid fall=1 td=$&t_ev
  meas tran t_edge when v(clk_cal)=$&trk_mid rise=1 td=$&t_hold
  let lv[n] = lvl_n
  let dx[n] = dx_n
  let tdec[n] = t_sr - t_hold
  let tedge[n] = t_edge - t_hold
  let n = n + 1
end

* trip: mean over the last 16 decisions
let n0 = ndec - 16
let sum_lv = 0
let sum_dx = 0
let n = n0
while n < ndec
  let sum_lv = sum_lv + lv[n]
  let sum_dx = sum_dx + dx[n]
  let n = n + 1
end
let lvl_trip = sum_lv/16
let dx_trip = sum_dx/16

* sense gain: SNS - REF against LVL over all decisions, least squares
let mlv = mean(lv)
let mdx = mean(dx)
let sxy = 0
let sxx = 0
let n = 0
while n < ndec
  let sxy = sxy + (lv[n] - mlv)*(dx[n] - mdx)
  let sxx = sxx + (lv[n] - mlv)^2
  let n = n + 1
end
let k = sxy/sxx

* the servo's span over the last 16 decisions, to show it has settled
let lv_max = lv[n0]
let lv_min = lv[n0]
let n = n0
while n < ndec
  if lv[n] > lv_max
    let lv_max = lv[n]
  end
  if lv[n] < lv_min
    let lv_min = lv[n]
  end
  let n = n + 1
end
let dither_mv = 1e3*(lv_max - lv_min)

* slowest decision over the run, with its held input from the trip at the latch's input (the
* servo's last decisions are within about 0.3 mV of it), and the least time from the decision to
* the CLK_CAL rise that takes it
let decide_ns = 1e9*tdec[0]
let decide_in_mv = 1e3*(dx[0] - dx_trip)
let dec_slack_ns = 1e9*(tedge[0] - tdec[0])
let n = 0
while n < ndec
  if tdec[n] > 1e-9*decide_ns
    let decide_ns = 1e9*tdec[n]
    let decide_in_mv = 1e3*(dx[n] - dx_trip)
  end
  if tedge[n] - tdec[n] < 1e-9*dec_slack_ns
    let dec_slack_ns = 1e9*(tedge[n] - tdec[n])
  end
  let n = n + 1
end

meas tran isup avg i(vsupl) from=$&tstart to=$&t_hold
meas tran vsup_v avg v(supl) from=$&tstart to=$&t_hold

let offset_mv = 1e3*dx_trip
let offset_mean_mv = 1e3*lvl_trip
let power_mw = -isup*vsup_v*1e3
echo "dither_mv = $&dither_mv"
echo "offset_mv = $&offset_mv"
echo "offset_mean_mv = $&offset_mean_mv"
echo "k = $&k"
echo "power_mw = $&power_mw"
echo "decide_ns = $&decide_ns"
echo "decide_in_mv = $&decide_in_mv"
echo "dec_slack_ns = $&dec_slack_ns"
.endc
.end
