.subckt pa_drv_out G_PRE GATE VDD VSS
* final inverter into about 1.9 pF of switch gate
* the pmos is only about 3 times the nmos, so GATE rises more slowly than it falls
* and the time above the 0.65 to 0.74 V switch threshold stays near half the period
xp GATE G_PRE VDD VDD sky130_fd_pr__pfet_01v8 w=640 l=0.15 nf=128 ad=105.6 as=108.5 pd=42.24 ps=63.4
xn GATE G_PRE VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=33 as=35.9 pd=13.2 ps=34.36

* decoupling, about 67 pF of thin-oxide gate
* each rising edge draws about 4 pC, which leaves about 30 mV of ripple behind a 1 ohm feed
* 10 um by 4 um fingers keep the channel resistance near 1 ohm per device
xdec1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=4 nf=100 ad=145 as=147.9 pd=29 ps=49.58
xdec2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=4 nf=100 ad=145 as=147.9 pd=29 ps=49.58
.ends
