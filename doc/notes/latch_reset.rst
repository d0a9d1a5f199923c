First-cut latch never reset at ss_cold in the core
==================================================

Symptom
   The first comparator decided correctly in the latch bench at every corner, but in the aperture
   bench with the real driver it gave no run of low decisions at ss_cold, and the calibration at
   ss_cold ended at code 0 (cal and aperture benches, schematic).

Cause
   A reset stretch built from G_PRE through two inverters left too little of G_PRE's short high
   phase at ss_cold (about 150 ps, reaching only 1.47 V) to reset the integrating nodes. The latch
   bench hid it because its G_PRE was a full-swing pulse with 35 ps edges.

Fix
   The stretch was removed and the reset now takes the whole high phase of G_PRE. The latch bench's
   drain window was moved to match the new evaluation phase. The aperture bench now drives the
   latch from the real driver at every corner.
