The aperture bench sampled with SNS at the wrong level
======================================================

Symptom
   In the aperture deck at tt, SNS sat between -0.08 and 0 V at the holds taken after 8 ns,
   where the latch bench and the core have it at about 0.27 V at turn-on (standalone run of the
   aperture deck with the waveforms written out, schematic, not kept).

Cause
   The deck's drain started at 0 V, so the sense network's mean and level nodes (25 to 50 ns)
   were still charging during the five holds. With the hold edge on a fast node this moved the
   sampling instant little; with the switches opening as their gate falls through SNS plus a
   threshold, SNS's level moves the instant by several ps.

Fix
   The deck's drain starts at the drain supply, as the latch bench's does, so that the sense
   network starts settled and SNS is at its working level at every hold. The sampling-instant figures of
   runs made before this change (build/latch_runs/ap5 to ap7) are not comparable with later
   ones.
