calibration control with the f0/16 divider

* supplies, the divider on its own
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* carrier clock, 2.44 GHz
vck ck_src 0 pulse(0 {vdd} 0 30p 30p {0.5/2.44e9-30p} {1/2.44e9})
rck ck_src ck_div 50

* controls
ven en_src 0 pwl(0 0 2n 0 2.03n {vdd})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 15n 0 15.1n {vdd})
rstart start_src start 1k
rovr_en ovr_en 0 1k
rovr0 ovr0 0 1k
rovr1 ovr1 0 1k
rovr2 ovr2 0 1k
rovr3 ovr3 0 1k
rovr_t0 ovr_t0 0 1k
rovr_t1 ovr_t1 0 1k

* divider and logic
xdiv ck_div en clk_cal vdd_div 0 pa_div16
* est. wire
cclk clk_cal 0 5f
xctrl clk_cal dec rst_n start ovr_en ovr0 ovr1 ovr2 ovr3 ovr_t0 ovr_t1 b0 b1 b2 b3 t0 t1 lat_en done vdd 0 pa_ctrl
.include $ROOT/spice/pa_ctrl.spice

* bank and latch loads, est. wire
cb0 b0 0 5f
cb1 b1 0 5f
cb2 b2 0 5f
cb3 b3 0 5f
ct0 t0 0 5f
ct1 t1 0 5f
clat lat_en 0 5f

* drain emulation: zvs at code 5 with trim 1, 8 codes higher for each trim step
* the drain is positive at turn-on when the applied code is above the zvs code. at trim 0 it is
* positive at every code and at trim 2 the zvs code is 13, so the search runs trims 0, 2 and 1
bcode code_level 0 v=(v(b3)>{vdd/2})*8+(v(b2)>{vdd/2})*4+(v(b1)>{vdd/2})*2+(v(b0)>{vdd/2})
btrim trim_level 0 v=(v(t1)>{vdd/2})*2+(v(t0)>{vdd/2})
bpos pos_src 0 v={vdd}*(v(code_level)>8*v(trim_level)-2.5)

* latch emulation: while lat_en is high, each rising edge of clk_cal takes one decision,
* which reaches dec 2.4 ns later, about the latch's time for a 1 mV input at ss_cold, and is held
* until the next one
aemu_in [pos_src clk_cal lat_en] [pos_d clk_d lat_d] emu_sense
.model emu_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aemu_new [lat_d pos_d] new_d emu_and
aemu_inv lat_d lat_n_d emu_inv
aemu_old [lat_n_d dec_d] old_d emu_and
aemu_next [new_d old_d] next_d emu_or
aemu_dff next_d clk_d null null dec_d dec_n_d emu_dff
.model emu_and d_and rise_delay=10p fall_delay=10p
.model emu_or d_or rise_delay=10p fall_delay=10p
.model emu_inv d_inverter rise_delay=10p fall_delay=10p
.model emu_dff d_dff clk_delay=2.4n rise_delay=10p fall_delay=10p ic=0
aemu_out [dec_d] [dec_src] emu_drive
.model emu_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
rdec dec_src dec 1k
cdec dec 0 20f
bdone done_level 0 v=v(done)>{vdd/2}

.save v(clk_cal) v(code_level) v(trim_level) v(done_level) i(vdiv)
* a 20 ps step cap resolves the divider as finely as 5 ps did (code, trim and rate the same,
* done within 0.05 ns, divider power within 0.4 %) in about half the time
.tran 5p 700n 0 20p

.meas tran code find v(code_level) at=699n
.meas tran trim find v(trim_level) at=699n
.meas tran done find v(done_level) at=699n
.meas tran tdone when v(done_level)=0.5 rise=1
.meas tran tdone_ns param='tdone*1e9'
.meas tran tcal_start when v(clk_cal)={vdd/2} rise=10
.meas tran tcal_stop when v(clk_cal)={vdd/2} rise=40
.meas tran fcal_mhz param='30/(tcal_stop-tcal_start)*1e-6'
.meas tran idiv avg i(vdiv) from=20n to=700n
.meas tran pdiv_mw param='-idiv*vdd*1e3'
.end
