* bench surroundings of the core: supplies, carrier, output network and load
.include $ROOT/spice/pa_core.spice
.include $ROOT/spice/pa_out.spice
.param f0=2.44g

* supplies from power-up through their source impedance
vdd vdd_src 0 pwl(0 0 2n {vdd})
rdd vdd_src vdd 1
vdrain vd_src 0 pwl(0 0 2n {vdrain})
rdrain vd_src vd 0.1
* board bypass at the choke, off chip
cbyp vd byp 1n
rbyp byp 0 0.05

* carrier from 50 ohm with 30 ps edges
vrf rf_src 0 pulse(0 {vdd} 0.1n 30p 30p {0.5/f0-30p} {1/f0})
rrf rf_src rf_in 50

* enable through a kit buffer
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xout drain vd node_a out 0 pa_out
rload out 0 50
