The rebuilt latch trips 52 mV below zero drain at tt
====================================================

Symptom
   The servo latch bench (real clock path, class-E drain whose mean stays at the drain supply)
   settled with the drain at -52.1 mV at turn-on at tt, where SNS - REF at the gate's 10 %
   crossing was -35.5 mV (run ``build/latch_runs/lt3``, schematic). One LSB of C1 is 22 mV at the
   drain.

What was run
   The same deck at tt with the hold nodes, SNS, REF and TRK written out (standalone run,
   schematic, not kept). At the trip (drain -42 mV at turn-on) the held difference at the
   decision was 0 +- 0.2 mV while SNS - REF at the gate's 10 % crossing was -30.5 mV: the
   comparator itself was balanced, and the hold had read SNS 30 mV high.

Cause
   The hold node lagged SNS through the drain's fall: by -145 mV at the peak, +295 mV 60 ps
   before turn-on and +80 mV 20 ps before it. The class-E drain is still curving into its zero
   there (about 0.29 mV/ps^2 at tt, so 10 ps of effective lag reads about 30 mV high at the
   drain), and the lag had two sources. TRK, the switches' gate, was held high only by a weak
   keeper while armed, and the switches' gate coupling from SNS's 0.85 V swing pulled it from
   1.98 V down to 1.51 V during the fall, so the 4 um switches tracked with about 1 V of drive
   into the 70 fF input pair. And TRK itself fell through a two-high stack, taking about 20 ps.
   The earlier candidate (the StrongARM's reset after the switches reopen) was not the cause:
   with the drain held at fixed levels the decisions followed the held difference's sign.

Fix
   The switches' gate (SMP) is REP inverted by one strong stage, driven hard at both levels, and
   the hold is locked by cutting SMP's pull-up rather than by a stack in the timed path; the
   switches are 10 um and the input pair 10/0.5 um, for about 6 ps of tracking lag. The smaller
   hold raised the sense ratio, so pa_sense's Cbot went from 7.05 to 7.45 um (with 7.05 um the
   trip sat 18 to 27 mV above zero drain at the four corners, standalone runs, not kept). The
   latch bench now gives -5.0 mV at tt (run ``build/latch_runs/lt7``), +4.0, +2.1 and -6.7 mV at
   ss_hot, ss_cold and ff_cold (run ``build/latch_runs/lt6``), and the aperture bench +2.5,
   -1.0, +0.7 and -3.4 ps (run ``build/latch_runs/ap8``), all schematic latch.
