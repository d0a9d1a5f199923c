.subckt pa_bank DRAIN B0 B1 B2 B3 VD VDD VSS
* VDD is the buffers' supply and feeds nothing here

* fixed part of C1, 0.12 pF, puts ZVS at code 8 at tt with the trim at 1; the drawn switch and
* array bring about 0.8 pF of drain wiring, which leaves little to add here
xc1 DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* bit 0
xu0 DRAIN B0 VD VSS pa_bank_unit

* bit 1
xu1 DRAIN B1 VD VSS pa_bank_unit
xu2 DRAIN B1 VD VSS pa_bank_unit

* bit 2
xu3 DRAIN B2 VD VSS pa_bank_unit
xu4 DRAIN B2 VD VSS pa_bank_unit
xu5 DRAIN B2 VD VSS pa_bank_unit
xu6 DRAIN B2 VD VSS pa_bank_unit

* bit 3
xu7 DRAIN B3 VD VSS pa_bank_unit
xu8 DRAIN B3 VD VSS pa_bank_unit
xu9 DRAIN B3 VD VSS pa_bank_unit
xu10 DRAIN B3 VD VSS pa_bank_unit
xu11 DRAIN B3 VD VSS pa_bank_unit
xu12 DRAIN B3 VD VSS pa_bank_unit
xu13 DRAIN B3 VD VSS pa_bank_unit
xu14 DRAIN B3 VD VSS pa_bank_unit
.ends

.subckt pa_bank_unit TOP BIT VD VSS
* 7.6 um square is 0.12 pF with the kit's 0.15 um edge growth
xc1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* 10 fingers of 5 um for Q above 20 at 2.44 GHz at ss, 1.62 V, 85 C
* drains are the five inner strips, to keep the off-state node capacitance low
xm1 BOTTOM BIT VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10
+ ad=8.25 pd=3.3 as=9.7 ps=13.88

* 100 kohm holds the floating bottom plate at VD, so the 0 to 1.9 V drain swing
* keeps it between VSS and 1.98 V; 16 ns settling after a bit is cleared
xr1 BOTTOM VD VSS sky130_fd_pr__res_high_po_0p35 l=100
.ends
