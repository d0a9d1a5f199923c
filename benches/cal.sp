cal: whole circuit from power-up, calibrated by the SAR in d_cosim
.include $ROOT/benches/stage.inc
.include $ROOT/spice/pa_ctrl.spice
.param t_en=5n t_rst=10n t_start=15n t_stop=1u t_after_done=40n

* control levels from the SoC
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+100p} {vdd})
vovr ovr_src 0 0

xctrl clk_cal dec rst_src start_src ovr_src ovr_src ovr_src ovr_src ovr_src ovr_src ovr_src b0 b1 b2 b3 t0 t1 lat_en done vdd 0 pa_ctrl
xcore rf_in en b0 b1 b2 b3 t0 t1 lat_en dec clk_cal drain node_a out vd vdd 0 pa_core

* done delayed by the settling time the output figures are taken after; the run stops there
bdone_copy done_copy 0 v=v(done)/{vdd}
tdone done_copy 0 done_late 0 z0=1k td={t_after_done}
rdone done_late 0 1k

.save v(out) v(drain) v(vdd) i(vdrain) i(vdd) v(b0) v(b1) v(b2) v(b3) v(t0) v(t1) v(done) v(done_late)
.tran 2p {t_stop} 0 5p

.control
stop when v(done_late) > 0.5
run
meas tran vpk_v max v(drain)
let done_level = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran t_done when v(done)=$&done_level rise=1
let done_ns = 1e9 * t_done
print done_ns
let idrain = -i(vdrain)
let isupply = -i(vdd)
wrdata cal.dat v(out) idrain isupply v(b0) v(b1) v(b2) v(b3) v(t0) v(t1)
.endc
.end
