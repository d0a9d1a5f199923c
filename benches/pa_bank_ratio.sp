C1 bank, capacitance at the drain at f0 against the code
.param code=0 f0=2.44g
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vsup vdd 0 {vdd}
vvd vd 0 {vdrain}
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}

* small signal at the drain's mean
vdrain drain 0 dc {vdrain} ac 1
xbank drain b0 b1 b2 b3 vd vdd 0 pa_bank

.control
ac lin 1 2.44g 2.44g
alterparam code=1
reset
ac lin 1 2.44g 2.44g
alterparam code=8
reset
ac lin 1 2.44g 2.44g
alterparam code=15
reset
ac lin 1 2.44g 2.44g
let w = 2*pi*2.44e9
let c0 = -imag(ac1.i(vdrain))/w
let c1 = -imag(ac2.i(vdrain))/w
let c8 = -imag(ac3.i(vdrain))/w
let c15 = -imag(ac4.i(vdrain))/w
let c0_pf = real(c0)*1e12
let c15_pf = real(c15)*1e12
let lsb_ff = real(c1 - c0)*1e15
let ratio_b3_b0 = real((c8 - c0)/(c1 - c0))
echo "c0_pf = $&c0_pf"
echo "c15_pf = $&c15_pf"
echo "lsb_ff = $&lsb_ff"
echo "ratio_b3_b0 = $&ratio_b3_b0"
.endc
.end
