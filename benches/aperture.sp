aperture: effective sampling instant of the drain sign latch
.param period={1/2.44e9}
.param swing=0.6 turn=120 t_sweep=4n
.param t_center=0.3n
.param tstop={t_sweep + 1.4*turn*period}

* supplies, VDD through 1 ohm
vsup sup 0 {vdd}
rsup sup vdd 1
vone one 0 {vdd}

* carrier from 50 ohm with 30 ps edges
vrf rf_src 0 pulse(0 {vdd} 0.1n 30p 30p {period/2-30p} {period})
rrf rf_src rf_in 50

* enables through kit buffers
xen one 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlen one 0 0 vdd vdd lat_en sky130_fd_sc_hd__buf_2

xdrv rf_in en g_pre ck_div vdd 0 pa_drv
xdrv_out g_pre gate vdd 0 pa_drv_out
xsw drain gate 0 pa_sw
xsense drain sns ref 0 pa_sense
xlatch sns ref g_pre lat_en dec vdd 0 pa_latch
xdec dec 0 0 vdd vdd dec_buf sky130_fd_sc_hd__buf_2

* est. wire, as in the core
cw_gate gate 0 60f
cw_pre g_pre 0 20f
cw_ck ck_div 0 10f
cw_sns sns 0 5f
cw_ref ref 0 5f
cw_dec dec 0 2f

* drain waveform
* a sine at the carrier about vdrain, whose phase slips by one turn every turn periods from
* t_sweep, so that DEC is low for a run of periods and the middle of that run, where the
* trough of the sine meets the sampling instant, does not depend on the latch offset
* the 10 mohm source holds the drain within 1 % of the waveform while the switch conducts
.func slip(t) {2*pi*max(0, t - t_sweep)/(turn*period)}
bdrain drain_src 0 v={vdrain + min(1, time/1n)*swing*sin(2*pi*(time - t_center)/period - slip(time))}
rdrain drain_src drain 0.01

.save v(dec) v(gate) v(vdd) v(drain)
.tran 1p {tstop} 0 2p

.control
* short run to find the gate's 10 % crossing, then put the sine's phase origin there
tran 1p 2.5n
let gate_start = 0.1*v(vdd)[length(v(vdd)) - 1]
meas tran t_gate when v(gate)=$&gate_start rise=last
set center = "$&t_gate"
alterparam t_center = $center
reset
run

let period = 1/2.44e9
let turn = 120
let t_sweep = 4e-9
let t_center = $center
let slip_step = 2*pi/turn
let first = ceil((t_sweep - t_center)/period)
let periods = floor(1.4*turn) - 1

* gate crossing during the sweep, as a phase about t_center
let gate_start = 0.1*v(vdd)[length(v(vdd)) - 1]
let dec_mid = 0.5*v(vdd)[length(v(vdd)) - 1]
meas tran t_gate when v(gate)=$&gate_start rise=1 td=$&t_sweep
let gate_phase = t_gate - t_center - period*floor((t_gate - t_center)/period + 0.5)

* first run of DEC low in the sweep, from DEC averaged over each period so that the few
* glitching decisions next to the trip point do not split the run
* DEC of a period is taken from 30 ps after its sampling instant, first the gate crossing
* and then the estimate, and the slip is taken half a period before that sample
let sample_phase = gate_phase
let pass = 0
while pass < 2
  let n = 0
  let n_fall = -1
  let n_rise = -1
  while n < periods
    let t_from = t_center + (n + first)*period + sample_phase + 30e-12
    let t_to = t_from + period
    meas tran dec_avg avg v(dec) from=$&t_from to=$&t_to
    if n_fall < 0
      if dec_avg < dec_mid
        let n_fall = n
      end
    else
      if n_rise < 0
        if dec_avg > dec_mid
          let n_rise = n
        end
      end
    end
    let n = n + 1
  end
  if n_rise < 0
    let pass = 2
  else
    let slip_fall = slip_step*((t_center + (n_fall + first)*period + sample_phase - t_sweep)/period - 0.5)
    let slip_rise = slip_step*((t_center + (n_rise + first)*period + sample_phase - t_sweep)/period - 0.5)
    let trough = (slip_fall + slip_rise)/2 - pi/2
    let sample_phase = period*(trough/(2*pi) - floor(trough/(2*pi) + 0.5))
    let pass = pass + 1
  end
end

* no figures without a whole low run, so that a latch stuck at one level fails
if n_rise < 0
  echo "no run of DEC low in the sweep"
else
  let lead_ps = 1e12*(gate_phase - sample_phase)
  let lead_ps = lead_ps - 1e12*period*floor(lead_ps/(1e12*period) + 0.5)

  * the length of the low run gives the latch offset referred to the drain
  meas tran drain_mean avg v(drain) from=$&t_sweep to=$&t_to
  let offset_drain_mv = 1e3*(drain_mean - 0.6*cos((slip_rise - slip_fall)/2))
  let low_periods = n_rise - n_fall
  print lead_ps offset_drain_mv low_periods
end
.endc
.end
