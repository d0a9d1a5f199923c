A replica driven from G_PRE cannot hold the drain on time
=========================================================

Symptom
   A track-and-hold on SNS and REF released by a scaled copy of pa_drv_out driven from G_PRE
   held the drain 11 to 19 ps after the switch gate's 10 % crossing with the lightest replica
   load (0.05 of a scaled switch), and 23 to 28 ps late with 0.3 of one. Runs: standalone
   ngspice decks of the replica, hold switch and the real pa_drv, pa_drv_out and pa_sw at the
   four corners' model sections (schematic), sampling instant found by a quadrature drive.

Cause
   The hold's pull-down adds 15 to 25 ps after the replica output moves, and a replica that
   starts from the same node as the real last stage cannot make up that delay, however lightly
   it is loaded.

Fix
   Not built. Driving the replica from pa_drv's node n4 (the input of its last inverter, xi5)
   through a 1/50 copy of xi5 and a 1/100 copy of pa_drv_out gave +2.9 ps (tt), +0.5 (ss_hot),
   -4.9 (ss_cold) and -3.5 ps (ff_cold) in the same decks, which needs n4 as a port of pa_drv
   and an input of pa_latch. The aperture and latch benches must then be rebuilt for one
   decision per CLK_CAL period. The product still carries the G_PRE-clocked double-tail latch,
   and the row ``lead`` stays open.
