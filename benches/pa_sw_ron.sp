Switch on-resistance at 25 mV drain with the gate at VDD
vgate gate 0 {vdd}
vdrain drain 0 25m
xsw drain gate 0 pa_sw

.control
op
let ron_ohm = 25m/(-i(vdrain))
echo "ron_ohm = $&ron_ohm"
.endc
.end
