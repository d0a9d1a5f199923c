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

Cause, measured on the core
   The pa bench with the latch enabled at forced codes (run sg, extracted switch, bank and last
   driver stage, schematic latch, on commit d55cdd2 with that option) reads the latch's decision
   on the real drain. At ss_cold, trim 0 it reads codes 0 to 3 positive although the drain at the
   gate's 10 % crossing is -73.5 and -26.6 mV at codes 0 and 1: the held SNS - REF is 44.7 to
   62.0 mV above its value at that crossing (about 100 to 140 mV at the drain), and at trim 3
   about 100 mV. Probes of the same bench (runs sign_ssc and sign_tt, working copy) show why:
   SMP, the sampling switches' gate, reaches only 1.15 to 1.19 V at ss_cold (1.38 to 1.40 V at
   tt), so at -40 C the switches barely conduct, the hold node trails SNS by about 15 ps on its
   fall, and the sample is the drain's level before turn-on. The latch bench misses it because
   its ideal drain falls slowly before the turn-on; the real drain at ss_cold falls at 1.4 to
   7 mV/ps through it and rises steeply after. At tt the held value is 6.5 mV below, at ss_hot
   3.5 to 15.5 mV above and at ff_cold -1 to +7 mV about the value at the crossing.

   Low-threshold hold switches and dummies (runs lvt_latch, lvt_ap and lvt_sign_ssc in a
   working copy, not kept) halved the error at ss_cold (code 1: about +30 mV) and read code 0
   negative, but still read code 1 positive and moved the aperture row lead to -4.7 ps at
   ss_cold and -5.3 ps at ff_cold, outside its 5 ps.

   SMP held at VDD between holds, by a 2 um pull-up gated by ARM and a pull-down through a 10 um
   device gated by ARM in series with the REP-gated one (runs smp2_sign, smp2_latch and smp2_ap
   in a working copy, not kept), took SMP to 1.54 V before the hold at ss_cold and cut the error
   at trim 0 to +14.3 mV at code 1 and +1.5 mV at code 2 (code 1 still read positive). The series
   pull-down slowed SMP's fall, so the aperture row lead went to -5.5 ps at tt, -32.6 at ss_hot,
   -31.6 at ss_cold and -7.7 at ff_cold, and offset_mean to -26.8 mV at ff_cold; not taken.

   A stronger pull-up on SMP (runs w16_ssc, w16_ap, tap_ssc, tap_ap, c3_ssc, c3_ap, v_ssc and
   v_ap in working copies of commit 645d570, not kept; the pa bench at ss_cold, trim 0, code 1
   with the latch read, extracted switch, bank and last driver stage, schematic latch, nominal
   sample, and the aperture bench at the four corners). SMP is its highest value in the 250 ps
   before the hold. The hold error is the held SNS - REF less its live value at the gate's 10 %
   crossing; the baseline's is +52.6 mV, with
   the aperture row lead at +2.5, -1.0, +0.7 and -3.4 ps at tt, ss_hot, ss_cold and ff_cold.

   =====================================================  ======  ======  ==============================
   change                                                 SMP     hold    lead (ps), tt / ss_hot /
                                                          (V)     (mV)    ss_cold / ff_cold
   =====================================================  ======  ======  ==============================
   series pair 16 um, gated by REP                        1.53    +4.8    -13.4 / -21.9 / -26.1 / -14.1
   same, replica scaled to its load, SMP pull-down 5 um   1.57    +13.0   -0.9 / -6.1 / -11.2 / -5.4
   same, SMP pull-down 7 um                               1.57    +29.5   +5.7 / +0.4 / -6.3 / -2.6
   same, SMP pull-down 10 um                              1.56    +54.0   +10.8 / +6.7 / -1.7 / +3.0
   16 um pull-up gated by TAP                             0.79    +128.8  +9.4 / +39.4 / -39.3 / +1.8
   =====================================================  ======  ======  ==============================

   Code 1 read positive in every one. The wider pull-up loads REP or fights the pull-down, and
   the delay it adds grows toward ss_cold, so the sample instant spreads by 10 to 13 ps over the
   corners against the row's 10 ps window. A faster pull-down restores the timing but its fast
   fall kicks both held nodes 120 to 160 mV down, the REF side about 40 mV more than the SNS
   side, which is still falling. Gated by TAP the pull-up is cut two stages before REP rises and
   SMP stops at 0.79 V.

Fix
   None yet. SMP must reach VDD through the tracking half at -40 C without loading the replica
   and without an unequal kick at its fall; the five sizings above show that the track-and-hold
   as drawn does not give both, so the next step is a change of the sign path itself (for
   example bottom-plate sampling, so that the switch's charge does not land on the held nodes),
   which is a change of architecture and needs its own review. The hold's error on a falling
   drain is pending as latch_slope; pout, de, vpk and func_range carry the figures in the
   pending list.
