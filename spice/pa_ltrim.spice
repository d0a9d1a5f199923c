.subckt pa_ltrim A B T0 T1 VD VDD VSS
* A is the Pi's node a, B the 50 ohm node; each section adds 0.47 pF to Cm when its bit is high
* VD feeds nothing here

* bit 0
xs0 A B T0 bias VSS pa_ltrim_section

* bit 1
xs1 A B T1 bias VSS pa_ltrim_section
xs2 A B T1 bias VSS pa_ltrim_section

* mid-rail bias of the off sections' floating plates, 20 kohm each side
xrb1 VDD bias VSS sky130_fd_pr__res_high_po_0p35 l=20
xrb2 bias VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
xcb bias VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt pa_ltrim_section A B GATE BIAS VSS
* the switch sits on node a (about +-0.4 V at ff_cold), not on the 50 ohm node's +-1.1 V.
* off, the plate swings about 1.9 V peak to peak and the switch itself clamps its low peak near
* -0.7 V at ff_cold, so an off section conducts at its negative peaks (open, pa bench prints it)
xc1 B PLATE sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2

* 18 fingers of 5 um, about 8 ohm on with VGS near VDD; its 80 fF at PLATE leaves an off
* section at 0.15 of an on one
xm1 PLATE GATE A VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18
+ ad=13.05 pd=5.22 as=14.5 ps=15.8

* 200 kohm to the bias, which the on switch overrides
xr1 PLATE BIAS VSS sky130_fd_pr__res_high_po_0p35 l=200
.ends
