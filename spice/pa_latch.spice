.subckt pa_latch SNS REF TAP CLK_CAL LAT_EN DEC VDD VSS
* drain sign latch: a track-and-hold on SNS and REF whose switches open at the switch gate's
* turn-on, timed by a replica of the last two driver stages, one sample kept per CLK_CAL period,
* and a PMOS-input StrongARM that decides from the lock edge plus a fixed delay
* TAP is pa_drv's node n4, the input of its G_PRE inverter; DEC is high when SNS was above REF

* arming
* REQ is CLK_CAL while LAT_EN is high. A flop clocked by TAP moves ARM only after REP has
* fallen, so that ARM is settled before the next turn-on, whatever the divider's ripple delay
* (it moves about 260 ps over the corners). From TAP's fall to ARM's rise there are a clock
* inverter, the slave's n-side passing a 0 and an output inverter, three stages against the
* replica's two to REP's fall (with the first replica, at ss_hot ARM rose 120 ps after REP's fall
* and 100 ps before its next rise). Clocked from REP itself, ARM rose only with REP's next rise at
* ss_hot (230 ps after REP's fall, for a 224 ps low half), and the hold came 100 ps late.
xqn1 req_b CLK_CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqn2 req_b LAT_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqn3 req_b CLK_CAL req_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqn4 req_mid LAT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqi1p req req_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqi1n req req_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flop clock, buffered so that the flop's load stays off TAP
xfc1p ck_b TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfc1n ck_b TAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfc2p ck ck_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfc2n ck ck_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* master, transparent while TAP is high; MST follows REQ
xtmn req ck mst VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtmp req ck_b mst VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmk1p mst_b mst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmk1n mst_b mst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* master feedback, closed only while TAP is low, so that the input never fights a keeper
xmk2p mst_f mst_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk2n mst_f mst_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfn mst_f ck_b mst VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfp mst_f ck mst VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, transparent while TAP is low; SLV is the inverse of REQ, so that ARM's rise (the
* timed edge) is a 0 passed by the n-side as soon as CK_B rises
xtsn mst_b ck_b slv VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtsp mst_b ck slv VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ARM drives the lock stack's 3 um top device, the lock's reset and the slave's feedback
xa1p arm slv VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1n arm slv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* slave feedback, closed only while TAP is high
xsk2p slv_f arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsk2n slv_f arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsfn slv_f ck slv VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsfp slv_f ck_b slv VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* driver replica
* about a 1/30 copy of pa_drv's xi5 (REP_PRE) and a 1/70 copy of pa_drv_out (REP), so that REP
* rises with GATE at every corner. The first stage's nfet sets the sample on the gate's
* turn-on: 1.2 um sampled 0 to 6 ps after GATE's 10 % crossing, 1.3 um 3 ps after to 8 ps
* before, 1.6 um 12 to 21 ps before
xr1p rep_pre TAP VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xr1n rep_pre TAP VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08
xr2p rep rep_pre VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xr2n rep rep_pre VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling gate
* SMP is REP inverted by one strong stage and gates the track-and-hold switches, so that its
* fall is fast and the switches open within a few ps of REP's rise at every corner. Once the
* hold is locked (TRK_B high) SMP's pull-up is cut and a small device keeps it low until ARM
* falls; it is driven hard at both levels otherwise, so the switches' gate coupling from SNS
* cannot move it while tracking
xsp1 smp_u rep VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsp2 SMP trk_b smp_u VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsn SMP rep VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsk SMP trk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbp smp_b SMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn smp_b SMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold lock
* TRK falls at the first rise of REP after ARM has risen, two stages after the sample and well
* before REP falls again half a carrier period later, and stays low until ARM falls
xtr TRK arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtn1 TRK arm trk_mid VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn2 trk_mid rep VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtk1p TRK trk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtk1n TRK trk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1p trk_b TRK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtb1n trk_b TRK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* track-and-hold, matched on SNS and REF
* 10 um switches into the input pair's gate, about 6 ps of tracking lag; half-size dummies on
* the hold side, switched by SMP_B, take back about half the channel charge at the sample;
* the input pair's gate holds, and its size with the switches' sets the sense ratio k that
* pa_sense's divider is cut for
xhs sns_h SMP SNS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xhr ref_h SMP REF VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xds sns_h smp_b sns_h VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdr ref_h smp_b ref_h VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* decision clock, the lock edge (TRK_B's rise) plus three inverters (about 40 to 80 ps), so that
* the comparator fires on a settled hold and never from a divider edge
* EV_B low is evaluate
xd1p dly1 trk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1n dly1 trk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p dly2 dly1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n dly2 dly1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3p ev_b dly2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3n ev_b dly2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS-input StrongARM
* the held inputs sit near 0.2 V, where a PMOS pair has its full gate drive at 1.62 V
* one instance per input device, so that the mismatch draws are independent;
* 10/0.5 um regular-threshold inputs (about 3 mV of offset sigma from the kit's mismatch), cut
* from 16 um so that the hold node is small enough for the switches to track the drain's fall
xst tail ev_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xip1 x_p sns_h tail VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xip2 x_n ref_h tail VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* cross-coupled pair; the side with the lower input carries more current and its output rises
xlp1 out_p out_n x_p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2 out_n out_p x_n VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln1 out_p out_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 out_n out_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset to VSS while EV_B is high, outputs and internal nodes alike
xrs1 out_p ev_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 out_n ev_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3 x_p ev_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4 x_n ev_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, equal loads on both outputs; both high during reset
xpb1 reset_b out_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 reset_b out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb2 set_b out_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb2 set_b out_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set-reset latch, DEC held between decisions
xps3 DEC set_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps4 DEC dec_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns3 DEC set_b set_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns4 set_mid dec_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr3 dec_b reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr4 dec_b DEC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr3 dec_b reset_b reset_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr4 reset_mid DEC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
