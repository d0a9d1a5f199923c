Larger latch input pair moved the divider ratio
===============================================

Symptom
   The low-threshold 12/0.35 um input pair gave 9.96 mV of offset sigma over 40 samples at tt,
   over the 8 mV row (latch bench, schematic). A 24/0.7 um pair gave 3.9 mV, but the drain-referred
   offset moved to -67 mV at tt and 111 mV at ss_cold (latch bench, schematic).

Cause
   The low-threshold PMOS has 10.9 mV um of threshold mismatch against 5.9 for the regular one,
   so the small pair set the sigma. A larger pair adds its gate capacitance to SNS, which lowers
   k = Ctop/(Ctop + Cbot + Cin) from 0.45 to 0.34, while REF is still tapped for 1-k of 0.55, and
   the gate capacitance moves with the corner.

Fix
   A 16/0.5 um pair (5.7 mV sigma in the CI run) with the bottom capacitor of the divider and of
   REF's dummy reduced from 7.35 to 7.05 um square. The drain-referred offset is then -10.8 to
   18.8 mV over the corners (CI run, schematic), within one LSB.
