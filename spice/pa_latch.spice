.subckt pa_latch SNS REF TAP CLK_CAL LAT_EN DEC VDD VSS
* drain sign latch: a track-and-hold on SNS and REF, released once per CLK_CAL period at the
* switch gate's turn-on by a replica of the last two driver stages, and a PMOS-input StrongARM
* that decides from the hold edge plus a fixed delay
* TAP is pa_drv's node n4, the input of its G_PRE inverter; DEC is high when SNS was above REF

* driver replica
* about a 1/50 copy of pa_drv's xi5 and a 1/100 copy of pa_drv_out, so that REP rises with GATE
* at every corner. The replica starts one stage before G_PRE, because the hold's pull-down below
* adds 15 to 25 ps that a copy of the last stage alone, driven from G_PRE, cannot make up.
xr1p rep_pre TAP VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xr1n rep_pre TAP VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xr2p rep rep_pre VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
* about 7 fF on REP_PRE sets the hold on the gate's turn-on; the first stage is sized for a
* strong falling edge, since its corner spread set the hold's spread over the corners (0.8 um
* nfet: 19 ps, 1.2: 11)
xcrp rep_pre VSS sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xr2n rep rep_pre VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* arming
* REQ is CLK_CAL while LAT_EN is high. A flop clocked by TAP moves ARM only after REP has
* fallen, so that ARM is settled before the next turn-on, whatever the divider's ripple delay
* (it moves about 260 ps over the corners). From TAP's fall to ARM's rise there are a clock
* inverter, the slave's n-side passing a 0 and an output inverter, three stages against the
* replica's two to REP's fall: at ss_hot ARM rises 120 ps after REP's fall and 100 ps before its
* next rise. Clocked from REP itself, ARM rose only with REP's next rise at ss_hot (230 ps after
* REP's fall, for a 224 ps low half), and the hold came 100 ps late.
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
* ARM drives the hold stack's 3 um top device, its 1 um precharge and the slave's feedback
xa1p arm slv VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1n arm slv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* slave feedback, closed only while TAP is high
xsk2p slv_f arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsk2n slv_f arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsfn slv_f ck slv VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsfp slv_f ck_b slv VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold control
* TRK is high (track) while ARM is low. With ARM high, the first rise of REP pulls TRK low and a
* weak keeper holds it there until ARM falls, so one hold a CLK_CAL period is let through and
* kept until the decision. REP is at the foot of the stack, ARM settled above it. The foot is a
* low-threshold device, so that the stack turns on early in REP's rise; at 1.62 V a regular
* one left the hold 10 to 15 ps later at ss than at tt.
xtp TRK arm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn1 TRK arm trk_mid VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtn2 trk_mid rep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtb1p trk_b TRK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb1n trk_b TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtk1p TRK trk_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtk1n TRK trk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* track-and-hold, matched on SNS and REF
* 4 um switches into the input pair's gate (about 70 fF, no further hold capacitor, which would
* lower the sense ratio k that REF is tapped for); the tracking lag is about 13 ps at tt.
* Half-size dummies on the hold side take back about half the channel charge at the hold edge,
* equally on both sides
xhs sns_h TRK SNS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhr ref_h TRK REF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xds sns_h trk_b sns_h VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr ref_h trk_b ref_h VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decision clock, the hold edge plus three inverters (about 40 to 80 ps), so that the
* comparator fires on a settled hold and never from a divider edge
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
* 16/0.5 um regular-threshold inputs for about 3 mV of offset sigma
xst tail ev_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xip1 x_p sns_h tail VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xip2 x_n ref_h tail VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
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
