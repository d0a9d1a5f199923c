* turn-on threshold of the drawn switch at this corner, for the benches that read the drain at
* turn-on: a copy at 25 mV drain whose gate the control block sweeps (DC); the switch is taken to
* turn on where it conducts 1 % of its current with the gate at VDD
vth_drain th_drain 0 25m
vth_gate th_gate 0 {vdd}
xth th_drain th_gate 0 pa_sw
