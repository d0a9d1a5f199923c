Last driver stage, GATE 20-80 % rise into the switch's gate
.include $ROOT/spice/pa_sw.spice
.param period={1/2.44e9}

* supplies, VDD through 1 ohm
vsup sup 0 {vdd}
rsup sup vdd 1

* G_PRE with 35 ps edges, as pa_drv gives it
vpre g_pre 0 pulse({vdd} 0 0 35p 35p {period/2-35p} {period})

xout g_pre gate vdd 0 pa_drv_out
* the switch turns on at zero drain voltage
xsw drain gate 0 pa_sw
vdrain drain 0 0

.tran 0.5p {4*period} 0 1p

.control
run
let t0 = 2/2.44e9
meas tran vdd_v avg v(sup) from=0 to=$&t0
let lo = 0.2*vdd_v
let hi = 0.8*vdd_v
meas tran t_lo when v(gate)=$&lo rise=1 td=$&t0
meas tran t_hi when v(gate)=$&hi rise=1 td=$&t0
let edge_rise_ps = (t_hi - t_lo)*1e12
echo "edge_rise_ps = $&edge_rise_ps"
.endc
.end
