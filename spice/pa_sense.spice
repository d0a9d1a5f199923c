.subckt pa_sense DRAIN SNS REF EN VD VDD VSS

* drain divider
* k = Ctop/(Ctop + Cbot + Cin) must match REF's tap, 1 - k = 11/20, with the latch's switches and
* input pair on SNS. Cbot is set by the latch's trip on a class-E drain: at 7.05 um the 10/0.5 um
* input pair left k near 0.47 and the trip 18 to 27 mV above zero drain; at 7.45 um the trip
* is within 7 mV of zero drain at every corner in the latch bench. 7.44 um leaves room for the
* precharge switch's 0.3 fF on SNS, which alone moved the trip 0.7 mV down
xct SNS DRAIN sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcb SNS VSS sky130_fd_pr__cap_mim_m3_1 w=7.44 l=7.44

* dummy divider, so REF matches SNS and the latch kickback stays common mode
xcdt REF VSS sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcdb REF VSS sky130_fd_pr__cap_mim_m3_1 w=7.44 l=7.44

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

* precharge pulse, EN's rise to 15 ns after it (20 ns at ss_cold)
* the mean and level nodes settle in 65 to 90 ns through their 50 kohm sources, too slow for the
* SAR's wait after a power-up, so for the pulse they, SNS and REF are switched to their settled
* values for a drain whose mean is VD
xrp EN en_late VSS sky130_fd_pr__res_high_po_0p35 l=100
xcp en_late VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlp late_b en_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln late_b en_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp1 pre_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgp2 pre_b late_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgn1 pre_b EN pre_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgn2 pre_mid late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpp pre pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn pre pre_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge level (1 - k) of VD, 20 equal sections drawing current only during the pulse
xry1 VD y1 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry2 y1 y2 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry3 y2 y3 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry4 y3 y4 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry5 y4 y5 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry6 y5 y6 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry7 y6 y7 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry8 y7 y8 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry9 y8 y VSS sky130_fd_pr__res_high_po_5p73 l=2
xry10 y y10 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry11 y10 y11 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry12 y11 y12 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry13 y12 y13 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry14 y13 y14 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry15 y14 y15 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry16 y15 y16 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry17 y16 y17 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry18 y17 y18 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry19 y18 y19 VSS sky130_fd_pr__res_high_po_5p73 l=2
xry20 y19 y_low VSS sky130_fd_pr__res_high_po_5p73 l=2
* 24 um, so that the foot lifts the tap by no more than 2 mV
xsy y_low pre VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=25.92 ps=25.92

* SNS's precharge, VD plus k of the drain's swing, so that SNS's switch carries little carrier
* current; the drain leg has no switch, as one would stop conducting on the drain's peaks
* the legs divide at 0.466, SNS's k averaged over the latch's track and hold rather than its 0.45
* at the sample: at ss_cold SNS's switch conducts only on the drain's low part, and a lower ratio
* releases SNS several mV above where its 100 kohm bias then takes it
xrx1 DRAIN x VSS sky130_fd_pr__res_high_po_1p41 l=30
xrx2 x x_low VSS sky130_fd_pr__res_high_po_1p41 l=25
* 4 um, a few percent of its 6 kohm leg
xsx x_low pre VD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge switches
* mean and level, 2 um: 1 pF comes within about 1 mV in the pulse, and each switch releases 0.4 mV
* SNS and REF, 0.5 um and equal, so that the little they add and release is common mode
xsm VD pre mean VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl y pre level VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xss x pre SNS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsr y pre REF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
