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
   pa_drv's node n4 is its port TAP and the replica's input in pa_latch: a copy of xi5 with a
   1.2 um nfet and about 7 fF on its output, a 1/100 copy of pa_drv_out, and a low-threshold
   foot in the hold stack. In the rebuilt aperture bench (real clock path, one hold a CLK_CAL
   period, schematic) the hold leads the gate's 10 % crossing by +3.6 ps at tt, -11.8 at
   ss_hot, -12.8 at ss_cold and -0.8 at ff_cold (run ``build/latch_runs/ap7``). The slow corners
   stay outside the row's 5 ps; the attempts are listed with the row ``lead`` in the pending
   list.

   Later, with the hold stack moved out of the timed path (the switches' gate is REP inverted by
   one strong stage, see the note on the servo trip), the replica's first stage is a 1.25 um
   nfet with no capacitor on its output and the second a 9.6 um pfet, and the sample leads the
   gate's 10 % crossing by +2.5 ps at tt, -1.0 at ss_hot, +0.7 at ss_cold and -3.4 at ff_cold
   (aperture bench with the drain starting at its supply, run ``build/latch_runs/ap8``,
   schematic latch).
