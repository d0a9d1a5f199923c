A correct sign made the calibration worse at ss_cold
===================================================

Symptom
   With the latch reading the drain's sign within 7 mV of zero, cal at ss_cold keeps trim 3 and
   every SAR trial (codes 8, 4, 2 and 1) reads the drain positive, so the code ends at 0 with
   7.34 dBm and 28.6 % drain efficiency. With the earlier latch, which tripped 52 to 64 mV below
   zero drain, it ended at code 0, trim 1, with 8.32 dBm and 32.0 %. At ff_cold it now ends at
   code 12, trim 3, with a 2.35 V peak (earlier: code 6, trim 2). CI run of commit 06cd462 and
   run ``build/latch_runs/cal2``; extracted switch, bank and last driver stage, other blocks
   schematic.

Cause
   Not established. Two candidates, not yet separated by a run: the trim rule (the smallest trim
   with the drain negative at code 3, which the sizing study shows is not monotonic over the bank
   at 14 of its 36 cases, finding U2), and the sense bias still settling when the trim pass
   decides (about 70 ns at ss_hot against the SAR's 8-cycle wait, finding T5). A forced-code run
   at ss_cold at trims 1 and 3 would tell whether the drain is truly positive at code 1 there.

Fix
   None yet. pout, de, vpk and func_range carry these figures in the pending list, with the
   items trim_rule, sense_settling and cal_zvs_record.
