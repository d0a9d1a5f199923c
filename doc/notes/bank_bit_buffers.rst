Bank bits too slow to switch their units
========================================

Symptom
   At ff_cold the calibration's peak drain voltage reached 2.355 V at 170.7 ns, when the trim
   stepped from 2 to 3 and the code from 3 to 8 on one CLK_CAL edge (CI run of commit 06cd462,
   extracted core). The steady peak at trim 3 lies between 2.16 V (code 6) and 2.02 V (code 9)
   in the forced-code map of commit e5149e1.

Cause
   B3 drove its eight bank units from one buf_2 of the logic. Its edge took 2 to 3 ns while B0 and
   B1 settled in 0.4 ns, so for about 2.5 ns the bank sat at code 0 with trim 3, whose steady peak
   is 2.47 V. In a draft of the bits bench at ss_cold (extracted bank, not kept) the same buffer
   took 9.9 ns to reach 90 % of VDD.

Fix
   The bit buffers are their own subcircuit, pa_ctrl_bits, with one buf_16 for every two bank
   units (one for B0) and one for every trim section. The bits bench switches every bank and trim
   bit through them into the extracted bank and the trim network. The slowest bit reaches 90 % of
   VDD in 397 ps at ss_cold, 345 ps at ss_hot, 254 ps at tt and 217 ps at ff_cold against the
   project's limit of 500 ps (row ``bit_switch``, extracted bank, CI run of commit 2df07a3). The
   logic also moves the
   code before the trim and sets a code's new bit a cycle before it clears the old one, so that the
   bank never passes through a lower code.
