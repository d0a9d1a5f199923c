The model read high at the words the calibration sets, while its row held
=========================================================================

Symptom
   The row model compared the model's Pout with the transistors at codes 4, 8 and 12 with trim 1
   only, and held at every corner (0.42, 0.19, 0.12 and 0.41 dB at tt, ss_hot, ss_cold and
   ff_cold in the CI run of commit 98f2f4c). The map model (run map_model of commit 32c7892,
   against the code map of commit 5da9591) found the same model 0.78 dB high at tt, trim 0,
   code 0, 0.68 dB at ss_hot, trim 0, code 0 and 0.56 dB at ff_cold, trim 0. At ss_hot, trim 0,
   code 1, the word the calibration keeps there, the model gave 8.13 dBm against the
   transistors' 7.53 dBm, so a sweep on the model would have passed row 1 where the core fails it.

   The row model_words shows the miss. Taken with the switch at 10 mV of drain, as before, and
   the trim's AC two-port, on the pa runs of run mw of commit e4ac390 (a scratch solve, not kept),
   it reads 0.84, 0.67, 0.19 and 0.60 dB at tt, ss_hot, ss_cold and ff_cold, each at trim 0,
   code 1, while the row model reads 0.45, 0.26, 0.16 and 0.41 dB.

Cause
   Two causes, both named in the design note on the model against the forced-code map.

   - The switch entered the model as a conductance tabulated at 10 mV of drain. On the turn-off
     edge the drain is already 0.15 to 0.7 V with the gate near its threshold, where the channel
     pinches off and carries a fraction of that table's current. The model's drain rose late, and
     its Pout read high, most at trim 0 and the low codes.
   - The load trim entered as an AC two-port, or as ideal series sections. At ff_cold the gates of
     the off trim sections move with node a through the kit buffers that drive the bits, and the
     off switches conduct on node a's negative peaks. That costs about 0.2 dB at trim 0, and no
     small-signal run sees it.

   The row looked only at trim 1 and the middle codes, where the two errors were smallest.

Fix
   - The model bench tabulates the extracted switch over gate voltage (19 points from 0 V to VDD)
     and drain voltage (26 points from -0.4 to 2.5 V): its chord conductance, the drain current
     over the drain voltage, from an operating point, and its gate-to-drain transcapacitance from
     an AC run at the same bias. The solver takes each of its 400 steps' conductance and
     injection at that step's gate and at the drain voltage of the last solution, and repeats
     with half steps until the drain repeats within 1 mV at every step (24 to 38 solutions a
     word), so the switch carries its own current at its own drain voltage.
   - The trim is pa_ltrim's AC two-port at each trim, folded into the solver's Cm as before. The
     node voltages of a first solution then drive a transient run of pa_ltrim with its bits
     through kit buffers, as in the pa bench, and each port's extra fundamental current is added
     to the two-port as a shunt admittance at that port before the final solution.
   - The bench runs the pa bench at every word the calibration sets at each corner: every SAR's
     four trials and its end at each trim the rule tries there, from the cal runs, the calibrated
     word included. The new project row model_words holds their worst error to the row's 0.5 dB.
     The row model keeps its codes 4, 8 and 12 at trim 1.

Result
   Run mw of commit e4ac390: the model bench at the four corners, against pa runs of the core
   with the extracted switch, bank and last driver stage. Worst error over the row's words and
   over every SAR trial and calibrated word, in dB, and the error at the calibrated word:

   ======== ============== ====================== ==================================
   corner   row model      model_words            calibrated word
   ======== ============== ====================== ==================================
   tt       0.015          0.034 (trim 2, code 8) -0.010 (trim 1, code 5)
   ss_hot   0.039          0.025 (trim 0, code 8) -0.003 (trim 0, code 1)
   ss_cold  0.047          0.156 (trim 3, code 0) -0.156 (trim 3, code 0)
   ff_cold  0.035          0.027 (trim 3, code 14) +0.018 (trim 3, code 12)
   ======== ============== ====================== ==================================

   At ss_hot, trim 0, code 1 the model now gives 7.53 dBm against the transistors' 7.533, so it
   no longer calls row 1 met there. At ff_cold the buffered bits take 0.17 to 0.22 dB off the
   model's Pout at trim 0 (10.39 to 10.17 dBm at code 8, against the transistors' 10.16), and
   0.03 to 0.09 dB at the other trims. At ss_cold the model reads low at trims 2 and 3 toward
   code 0 (-0.12 dB at trim 2, code 1 and -0.16 dB at trim 3, code 0), where the drain swings
   highest; the drain node's capacitance is still taken at VD, not over the swing.
