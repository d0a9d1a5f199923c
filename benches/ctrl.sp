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

* divider and logic
xdiv ck_div en clk_cal vdd_div 0 pa_div16
* est. wire
cclk clk_cal 0 5f
xctrl clk_cal dec rst_n start ovr_en ovr0 ovr1 ovr2 ovr3 b0 b1 b2 b3 lat_en done vdd 0 pa_ctrl
.include $ROOT/spice/pa_ctrl.spice

* bank and latch loads, est. wire
cb0 b0 0 5f
cb1 b1 0 5f
cb2 b2 0 5f
cb3 b3 0 5f
clat lat_en 0 5f

* drain emulation with its zvs at code 5
* dec is 1 when the applied code is above 5
bcode code_level 0 v=(v(b3)>{vdd/2})*8+(v(b2)>{vdd/2})*4+(v(b1)>{vdd/2})*2+(v(b0)>{vdd/2})
bdec dec_src 0 v={vdd}*(v(code_level)>5.5)
rdec dec_src dec 1k
cdec dec 0 20f
bdone done_level 0 v=v(done)>{vdd/2}

.save v(clk_cal) v(code_level) v(done_level) i(vdiv)
.tran 5p 300n

.meas tran code find v(code_level) at=299n
.meas tran done find v(done_level) at=299n
.meas tran tdone when v(done_level)=0.5 rise=1
.meas tran tdone_ns param='tdone*1e9'
.meas tran tcal_start when v(clk_cal)={vdd/2} rise=10
.meas tran tcal_stop when v(clk_cal)={vdd/2} rise=40
.meas tran fcal_mhz param='30/(tcal_stop-tcal_start)*1e-6'
.meas tran idiv avg i(vdiv) from=20n to=300n
.meas tran pdiv_mw param='-idiv*vdd*1e3'
.end
