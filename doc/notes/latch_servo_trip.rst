The rebuilt latch trips 52 mV below zero drain at tt
====================================================

Symptom
   The servo latch bench (real clock path, class-E drain whose mean stays at the drain supply)
   settled with the drain at -52.1 mV at turn-on at tt, where SNS - REF at the gate's 10 %
   crossing was -35.5 mV (run ``build/latch_runs/lt3``, schematic). One LSB of C1 is 22 mV at the
   drain.

What was run
   A standalone run of the same deck at tt with the drain held at -52 mV (no servo, 40 ns,
   schematic, not kept): the held
   difference followed SNS - REF within 1.4 mV, SNS - REF drifted from -22.5 to -28.6 mV over
   the 40 ns, and every decision read negative. At the StrongARM's tail edge both hold nodes
   rose by 0.4 V, and a 30 mV input took about 1 ns to resolve.

Cause
   Not established. The drift points at the sense bias (100 kohm into SNS and REF, 25 to 50 ns)
   taking the hold's charge back each period, and the slow resolution at the kick on the 70 fF
   hold nodes; neither is yet separated by a bench. One candidate, not yet simulated: EV_B
   rises only three inverters after TRK has reopened the switches, so the hold nodes, still
   kicked up and carrying the decided side's part of the StrongARM's coupling, are reconnected
   to SNS and REF and leave a decision-dependent charge there each period, which the 25 ns bias
   keeps for several decisions. Resetting the StrongARM from ARM's fall, before TRK rises, would
   let the kick reverse while the hold nodes are still isolated.

Fix
   None yet; the row offset_mean stays in the pending list with this figure. The first version
   of this bench added the servo's level to the whole drain, which moved the drain mean with it;
   the level is now applied at turn-on with the waveform scaled so that the mean stays fixed.
