class-E switch driver, switch and threshold replica
.param period={1/2.44e9} tstop=10n

* supplies, VDD through 1 ohm
vsup sup 0 {vdd}
rsup sup vdd 1
ven en 0 {vdd}

* carrier from a 50 ohm source, 30 ps edges, 50 % duty at mid-rail
vrf rf_src 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rrf rf_src rf_in 50

xdrv rf_in en g_pre tap ck_div vdd 0 pa_drv
xout g_pre gate vdd 0 pa_drv_out
xsw drain gate 0 pa_sw

* the latch on TAP: its replica's first stage (5.4 and 1.2 um) and its flop's clock inverter
* (1.68 and 0.84 um), about 12 fF of gate
ctap tap 0 12f
cck ck_div 0 10f

* class-E load: choke from vdrain, shunt capacitance beside the switch, series tank into 12 ohm
vdrn drain_supply 0 {vdrain}
lchoke drain_supply drain 20n
cshunt drain 0 0.3p
ltank drain tank_mid 3.9n
ctank tank_mid load 1.6p
rload load 0 12

* switch threshold: a copy of the switch at 50 mV drain, its gate servoed to 1 mA (100 nA x W/L)
vrepd repd 0 0.05
xrep repd repg 0 pa_sw
iref 0 repg 1m
frep 0 repg vrepd 1
rrep repg 0 100k
.nodeset v(repg)=0.65

.save v(rf_in) v(gate) v(repg) v(sup) i(vsup)
.tran 0.5p {tstop} 0 1p

.control
run
let period = 1/2.44e9
let t0 = 10n - 5*period
let t1 = t0 + 4*period
meas tran vdd_v avg v(sup) from=$&t0 to=$&t1
meas tran vth avg v(repg) from=$&t0 to=$&t1
meas tran isup avg i(vsup) from=$&t0 to=$&t1
let lo = 0.2*vdd_v
let hi = 0.8*vdd_v
let mid = 0.5*vdd_v

* per period, on time at threshold, 20-80 edges and mid-rail delays
* the chain delay is close to a period, so delays pair RF_IN and GATE edges by count from the start
let on_sum = 0
let rise_sum = 0
let fall_sum = 0
let tpd_sum = 0
let k = 1
let k0 = floor(t0/period)
repeat 4
  meas tran t_on when v(gate)=$&vth rise=$&k td=$&t0
  meas tran t_off when v(gate)=$&vth fall=1 td=$&t_on
  let on_sum = on_sum + t_off - t_on
  meas tran t_lo when v(gate)=$&lo rise=$&k td=$&t0
  meas tran t_hi when v(gate)=$&hi rise=1 td=$&t_lo
  let rise_sum = rise_sum + t_hi - t_lo
  meas tran t_hi when v(gate)=$&hi fall=$&k td=$&t0
  meas tran t_lo when v(gate)=$&lo fall=1 td=$&t_hi
  let fall_sum = fall_sum + t_lo - t_hi
  let n = k0 + k
  meas tran t_in when v(rf_in)=$&mid rise=$&n
  meas tran t_out when v(gate)=$&mid rise=$&n
  let tpd_sum = tpd_sum + t_out - t_in
  meas tran t_in when v(rf_in)=$&mid fall=$&n
  meas tran t_out when v(gate)=$&mid fall=$&n
  let tpd_sum = tpd_sum + t_out - t_in
  let k = k + 1
end

let on_fraction = on_sum/(4*period)
let edge_rise_ps = rise_sum/4*1e12
let edge_fall_ps = fall_sum/4*1e12
let pdrv_mw = -isup*vdd_v*1e3
let tpd_ps = tpd_sum/8*1e12
let vth_sw_v = vth
echo "on_fraction = $&on_fraction"
echo "vth_sw_v = $&vth_sw_v"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "pdrv_mw = $&pdrv_mw"
echo "tpd_ps = $&tpd_ps"
.endc
.end
