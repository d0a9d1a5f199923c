stop: carrier stop and restart behind EN and VD, and shutdown at several carrier phases
.include $ROOT/spice/pa_core.spice
.include $ROOT/spice/pa_out.spice
.param trim=1 f0=2.44g per={1/f0} code=8

* VD falls to 0.38 of its level (0.2 V at ff_cold) over 10 ns, EN falls 2 ns later and 1 ns
* before each carrier stop;
* EN rises 1 ns after each restart and VD returns 1 ns after that
.param t_on1=3n t_stop1=20n t_stop2=76n en_hold=0 vd_frac=0.38 vd_low={vd_frac*vdrain}
.param n1={floor((t_stop1-0.1n)/per)} t_h={0.1n+n1*per} t_r1={t_h+20n}
.param t_start2={t_r1+per/2} n2={floor((t_stop2-t_start2)/per)}
.param t_l={t_start2+n2*per-per/2} t_r2={t_l+20n}
.param t_off1={t_stop1-1n} t_on2={t_r1+1n} t_off2={t_l-1n} t_on3={t_r2+1n}
.param t_vdn1={t_off1-12n} t_vup1={t_on2+1n} t_vdn2={t_off2-12n} t_vup2={t_on3+1n}

* supplies from power-up through their source impedance
vdd vdd_src 0 pwl(0 0 2n {vdd})
rdd vdd_src vdd 1
vdrain vd_src 0 pwl(0 0 2n {vdrain} {t_vdn1} {vdrain} {t_vdn1+10n} {vd_low} {t_vup1} {vd_low} {t_vup1+10n} {vdrain}
+ {t_vdn2} {vdrain} {t_vdn2+10n} {vd_low} {t_vup2} {vd_low} {t_vup2+10n} {vdrain})
rdrain vd_src vd 0.1
* board bypass at the choke, off chip
cbyp vd byp 1n
rbyp byp 0 0.05

* carrier from 50 ohm with 30 ps edges, three pulse trains and a high hold in series
* train 1 runs to the first stop, the hold keeps the input high for 20 ns, train 2 starts
* half a period after the hold falls and ends low for 20 ns, train 3 runs to the end
vrf1 rf_a 0 pulse(0 {vdd} 0.1n 30p 30p {per/2-30p} {per} {n1})
vhold rf_b rf_a pwl(0 0 {t_h} 0 {t_h+30p} {vdd} {t_r1} {vdd} {t_r1+30p} 0)
vrf2 rf_c rf_b pulse(0 {vdd} {t_start2} 30p 30p {per/2-30p} {per} {n2})
vrf3 rf_src rf_c pulse(0 {vdd} {t_r2} 30p 30p {per/2-30p} {per})
rrf rf_src rf_in 50

* enable through a kit buffer, en_hold = 1 leaves it high through both stops
ven en_src 0 pwl(0 0 {t_on1} 0 {t_on1+50p} {vdd} {t_off1} {vdd} {t_off1+50p} {vdd*en_hold}
+ {t_on2} {vdd*en_hold} {t_on2+50p} {vdd} {t_off2} {vdd} {t_off2+50p} {vdd*en_hold}
+ {t_on3} {vdd*en_hold} {t_on3+50p} {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* code 8 and trim 1 through kit buffers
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
vlat lat_src 0 0
xblat lat_src 0 0 vdd vdd lat_en sky130_fd_sc_hd__buf_2

xcore rf_in en b0 b1 b2 b3 t0 t1 lat_en dec clk_cal drain node_a out vd vdd 0 pa_core
xldec dec 0 0 vdd vdd dec_load sky130_fd_sc_hd__buf_2
xlclk clk_cal 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_1

xout drain vd node_a out 0 pa_out
rload out 0 50

.save v(drain) i(vdrain)
* 5 ps steps: the peaks read about 1 mV lower than with 2 ps (1.6450 against 1.6459 V, typical
* corner), against hundreds of millivolts of margin, in less than half the time
.tran 1p 112n 0 5p

.control
* datasheet order, stopped high then low
run
let idrain = -i(vdrain)
meas tran vpk_v max v(drain)
* from the first EN edge on, past the bypass charging at power-up
meas tran id_peak max idrain from=3n
let id_peak_ma = 1000 * id_peak
print vpk_v id_peak_ma

* carrier stopped high with EN and VD left up, for the record
alterparam en_hold = 1
alterparam vd_frac = 1
reset
tran 1p 46n 0 5p
meas tran vpk_unsafe_v max v(drain)
print vpk_unsafe_v

* EN falling with the carrier running and VD still up, for the record
alterparam en_hold = 0
alterparam t_stop1 = 1u
alterparam t_stop2 = 2u
alterparam t_off1 = 20n
reset
tran 1p 30n 0 5p
meas tran vpk_en_first_v max v(drain) from=20n
print vpk_en_first_v

* shutdown in the datasheet order, EN falling at four phases a quarter period apart
alterparam vd_frac = 0.38
set vpk_shutdown = 0
foreach quarter 0 1 2 3
  let t_fall = 20e-9 + $quarter * 0.25 / 2.44e9
  set t_fall = $&t_fall
  alterparam t_off1 = $t_fall
  reset
  tran 1p 30n 0 5p
  meas tran vpk_phase max v(drain) from=$t_fall
  if vpk_phase > $vpk_shutdown
    set vpk_shutdown = $&vpk_phase
  end
end
let vpk_shutdown_v = $vpk_shutdown
print vpk_shutdown_v
.endc
.end
