.subckt pa_sense DRAIN SNS REF VSS

* drain divider
* k = Ctop/(Ctop + Cbot + Cin) must match REF's tap, 1 - k = 11/20, with the latch's switches and
* input pair on SNS. Cbot is set by the latch's trip on a class-E drain: at 7.05 um the 10/0.5 um
* input pair left k near 0.47 and the trip 18 to 27 mV above zero drain; at 7.45 um the trip
* is within 7 mV of zero drain at every corner in the latch bench
xct SNS DRAIN sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcb SNS VSS sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45

* dummy divider, so REF matches SNS and the latch kickback stays common mode
xcdt REF VSS sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcdb REF VSS sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45

* drain mean, 50 ns
xrf DRAIN mean VSS sky130_fd_pr__res_high_po_0p35 l=50
xcf mean VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* reference level (1 - k) of the mean, from 20 equal 10 kohm sections tapped at 11
* the divider hangs on DRAIN rather than on the mean, so that it does not load the mean node
* its 50 kohm source and 1 pF match the mean node, so that kickback settles alike on both inputs
xrd1 DRAIN level1 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd2 level1 level2 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd3 level2 level3 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd4 level3 level4 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd5 level4 level5 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd6 level5 level6 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd7 level6 level7 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd8 level7 level8 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd9 level8 level VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd10 level level10 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd11 level10 level11 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd12 level11 level12 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd13 level12 level13 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd14 level13 level14 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd15 level14 level15 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd16 level15 level16 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd17 level16 level17 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd18 level17 level18 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd19 level18 level19 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrd20 level19 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
xcl level VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* input bias, equal 100 kohm, 25 ns with the 0.25 pF on each input
xrs mean SNS VSS sky130_fd_pr__res_high_po_0p35 l=100
xrr level REF VSS sky130_fd_pr__res_high_po_0p35 l=100
.ends
