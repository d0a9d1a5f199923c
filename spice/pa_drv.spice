.subckt pa_drv RF_IN EN G_PRE TAP CK_DIV VDD VSS
* TAP is node n4, the input of the G_PRE inverter, for the latch's hold replica
* input inverter, about 6 fF at RF_IN
xi1p n1 RF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 nf=1 ad=1.102 as=1.102 pd=4.38 ps=4.38
xi1n n1 RF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=1.78 ps=1.78

* second inverter
xi2p n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=2 ad=1.827 as=3.654 pd=0.58 ps=13.76
xi2n n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=3.28 ps=3.28

* enable gate, EN low holds n3 and so G_PRE high
* carrier on the device next to the output, EN at the bottom of the stack
xnandp1 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=1.16 ps=12.74
xnandp2 n3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=1.16 ps=12.74
xnandn1 n3 n2 nand_mid VSS sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.655 pd=1.16 ps=14.74
xnandn2 nand_mid EN VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.655 pd=1.16 ps=14.74

* fourth inverter
xi4p TAP n3 VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
xi4n TAP n3 VSS VSS sky130_fd_pr__nfet_01v8 w=25.8 l=0.15 nf=6 ad=3.741 as=4.988 pd=1.74 ps=10.92

* G_PRE driver, about 1 pF of pa_drv_out; the latch's replica and flop clock, about 12 fF, hang on TAP
xi5p G_PRE TAP VDD VDD sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=54 ad=39.15 as=40.6 pd=15.66 ps=26.24
xi5n G_PRE TAP VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* the p/n ratios of the nand, xi4 and xi5 are skewed on purpose. The switch conducts above
* 0.65 to 0.74 V, well below mid-rail, so GATE must be high for less than half the period at
* mid-rail. The skews are split over stages of both polarities so that the on-fraction holds
* at 0.50 +- 0.03 from ss_hot to ff_cold. Resize them together and recheck every corner.

* divider clock, its own buffer off n1 so that its load does not skew the chain
xckp CK_DIV n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xckn CK_DIV n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
.ends
