bits: bank and trim bits switched through the logic's output buffers
.include $ROOT/spice/pa_ctrl.spice
.include $ROOT/spice/pa_bank.spice
.include $ROOT/spice/pa_ltrim.spice

vdd vdd 0 {vdd}
vd vd 0 {vdrain}

* every bit high at 5 ns and low at 15 ns, with the edges of the logic's outputs
vbit bit_in 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
xbits bit_in bit_in bit_in bit_in bit_in bit_in b3 b2 b1 b0 t1 t0 vdd 0 pa_ctrl_bits

* the bank with the drain at VD and the trim with the load on its 50 ohm side, as with the carrier off
xbank vd b0 b1 b2 b3 vd vdd 0 pa_bank
rnode_a node_a 0 1
rout out 0 50
xltrim node_a out t0 t1 vd vdd 0 pa_ltrim

.tran 2p 25n

.control
run
let level = v(vdd)[0]
let lo = 0.1 * level
let hi = 0.9 * level
let mid = 0.5 * level
meas tran t_in_rise when v(bit_in)=$&mid rise=1
meas tran t_in_fall when v(bit_in)=$&mid fall=1
let worst = 0
foreach bit b0 b1 b2 b3 t0 t1
  meas tran t_out_rise when v({$bit})=$&hi rise=1
  meas tran t_out_fall when v({$bit})=$&lo fall=1
  let rise_ps = 1e12 * (t_out_rise - t_in_rise)
  let fall_ps = 1e12 * (t_out_fall - t_in_fall)
  echo "$bit rise $&rise_ps ps fall $&fall_ps ps"
  if rise_ps > worst
    let worst = rise_ps
  end
  if fall_ps > worst
    let worst = fall_ps
  end
end
let switch_ps = worst
print switch_ps
.endc
.end
