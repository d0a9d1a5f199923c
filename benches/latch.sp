Drain sign latch, trip point over a slow drain ramp
.param period={1/2.44e9}
.param tfall=300p
.param ramp_start=-0.12 ramp_stop=0.12 cycles=300
.param ramp_slope={(ramp_stop-ramp_start)/(cycles*period)}
.param tstop={(cycles+2)*period}

* supplies, VDD through 1 ohm
vsup sup 0 {vdd}
rsup sup vdd 1
vone one 0 {vdd}

* carrier at the final driver input with 35 ps edges, G_PRE falling at each switch turn-on
vgp gp_src 0 pulse({vdd} 0 {tfall} 35p 35p {period/2-35p} {period})
rgp gp_src g_pre 50

* drain waveform
* flat at the ramp level V from 20 to 280 ps after each G_PRE fall, which covers the
* evaluation from the replica's edge to the next G_PRE rise at every corner, and high
* between so that its mean stays at vdrain
* the envelope starts at 0, so the operating point sits at the drain mean
.param low_width=260p duty={(low_width+40p)/period}
vsq sq 0 pulse({-duty/(1-duty)} 1 {tfall-20p} 40p 40p {low_width} {period})
bdrain drain_src 0 v={vdrain + min(1, time/1n)*v(sq)*(ramp_start + ramp_slope*time - vdrain)}
rdrain drain_src drain 1

xsense drain sns ref 0 pa_sense
xlatch sns ref g_pre lat_en dec vdd 0 pa_latch

* enable and output buffers
xen one 0 0 vdd vdd lat_en sky130_fd_sc_hd__buf_2
xdec dec 0 0 vdd vdd dec_buf sky130_fd_sc_hd__buf_2
* est. wire
cdec dec 0 2f

.save v(dec) v(drain) v(sns) v(ref) v(sup) i(vsup)
.tran 1p {tstop} 0 2p

.control
run
let period = 1/2.44e9
let tfall = 300e-12

* first rise of DEC after start-up marks the first decision above the trip point
meas tran t_rise when v(dec)=0.9 rise=1 td=2n
let cycle = floor((t_rise - tfall)/period)

* inputs and drain at the start of the decisions either side of the trip
let t_one = tfall + 25p + cycle*period
let t_zero = t_one - period
meas tran sns_one find v(sns) at=$&t_one
meas tran ref_one find v(ref) at=$&t_one
meas tran drain_one find v(drain) at=$&t_one
meas tran sns_zero find v(sns) at=$&t_zero
meas tran ref_zero find v(ref) at=$&t_zero
meas tran drain_zero find v(drain) at=$&t_zero

* divider ratio from the input swing between drain low and drain high
let t_high = t_one - 80p
meas tran sns_high find v(sns) at=$&t_high
meas tran ref_high find v(ref) at=$&t_high
meas tran drain_high find v(drain) at=$&t_high

meas tran isup avg i(vsup) from=2n to=$&t_rise
meas tran vsup_v avg v(sup) from=2n to=$&t_rise

let offset_mv = 500*(sns_one - ref_one + sns_zero - ref_zero)
let offset_mean_mv = 500*(drain_one + drain_zero)
let k = (sns_high - ref_high - sns_one + ref_one)/(drain_high - drain_one)
let power_mw = -isup*vsup_v*1e3
echo "offset_mv = $&offset_mv"
echo "offset_mean_mv = $&offset_mean_mv"
echo "k = $&k"
echo "power_mw = $&power_mw"
.endc
.end
