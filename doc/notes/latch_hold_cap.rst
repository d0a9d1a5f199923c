Hold capacitors lowered the sense ratio
=======================================

Symptom
   With a 4 x 4 um MIM hold capacitor on each of SNS_H and REF_H beside the input pair, the
   servo latch bench at tt read SNS - REF of +18 to +25 mV at the hold with the drain at 0 V at
   turn-on, so DEC stayed high and the servo ran to its limit (run ``build/latch_runs/lt1``, schematic).
   The aperture bench gave a sense ratio k of 0.37 to 0.41 (run ``build/latch_runs/ap6``, schematic).

Cause
   SNS carries the hold capacitance while it tracks, so k = Ctop/(Ctop + Cbot + Cin) fell from the
   0.45 that pa_sense's REF tap (1 - k = 11/20) is cut for. SNS - REF at 0 V drain is then
   (0.45 - k) times the drain mean, about +20 mV at tt, or +50 mV referred to the drain.

Fix
   The MIM hold capacitors are removed; the input pair's gate (about 70 fF) holds. k is 0.43 to
   0.47 over the corners (standalone runs of the aperture deck at the four corners, not kept,
   schematic), and the tracking lag is estimated to shorten by about a quarter.
