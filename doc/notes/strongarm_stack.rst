StrongARM with a regular PMOS input pair did not resolve
========================================================

Symptom
   A PMOS-input StrongARM with pfet_01v8 devices in every position did not regenerate at tt
   (scratch plain-ngspice runs of the latch alone, schematic). Two later variants with a
   low-threshold input pair and cross-coupled PMOS resolved at tt or ff_cold but gave no
   decision at ss_cold (same kind of runs).

Cause
   The regular pfet_01v8 threshold at the sizes used is about 0.9 to 1.1 V in magnitude. With the
   tail, input and cross-coupled PMOS stacked above the NMOS pair, the cross-coupled PMOS barely
   conduct at 1.62 to 1.8 V, so the outputs never separate.

Fix
   The first cut uses a PMOS-input double-tail comparator, which has two devices in each stack.
   The specification names a StrongARM, so the difference stays on the pending list until a
   StrongARM that works at every corner replaces it.
