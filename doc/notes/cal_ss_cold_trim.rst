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
   Two runs separate the candidates. With the sense bias precharged at EN (within 5 mV 16 ns
   after EN at ss_cold) the calibration still ends at trim 3, code 0 (7.29 dBm, 28.5 %, run cal4
   of commit dd77966), as it did without the precharge (7.30 dBm, run cal3 of commit 9a2ef56), so
   the bias's settling is not the cause. With the lowest-valid-trim rule of commit 98bccfe the
   SAR at trim 0 ends at code 0 although the forced-code map puts the drain's crossing at the
   start of the gate's rise near code 1.5 there (-75 mV at code 0, +80 mV at code 3,
   ``doc/code_map.md`` as of commit e5149e1; -27 mV at code 1 and +25 mV at code 2 in its
   successor at every code, run on commit 5da9591). A draft latch bench with a drain falling about 9 mV/ps through turn-on
   put the trip at -60 mV at ss_cold (``doc/notes/smp_pull_up.rst``): the hold reads a falling
   drain about 10 ps early, so codes 1 and 2 read positive, the SARs at trims 0 and 2 end at
   code 0 and the rule goes on to trim 3.

Fix
   None yet. The hold's error on a falling drain is pending as latch_slope; pout, de, vpk and
   func_range carry the figures in the pending list.
