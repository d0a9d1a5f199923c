Latch trip moves with the drain's slope at turn-on
==================================================

Symptom
   With the latch bench's drain falling through turn-on at 10 and 25 mV/ps over about 20 ps and
   undershooting after it, the trip referred to the drain is -21.6 and -45.1 mV at tt, +31.8 and
   +72.7 mV at ss_hot, +4.2 and +13.7 mV at ss_cold and +28.3 and +96.8 mV at ff_cold, against
   one LSB of C1 (22 mV). With the flat drain the same latch trips at -5.1, +3.8, +1.9 and
   -6.9 mV. Run lslope: the latch bench at the four corners, nominal sample, schematic latch, on
   commit c48c37f with the sloped drain.

Cause
   On a sloped drain a timing error becomes a level error: the trip divided by the slope is the
   effective sample's distance from the gate's 10 % crossing, about 2 ps early at tt and 3, 0.5
   and 3 to 4 ps late at ss_hot, ss_cold and ff_cold. The replica holds the sample within the
   aperture row's 5 ps at every corner, but one LSB is 2.2 ps at 10 mV/ps and 0.9 ps at
   25 mV/ps. At ss_hot the aperture bench puts the sample 1.5 ps early and this bench 3 ps late,
   so the two benches' drains are not read alike there; that is not yet explained.

Fix
   None yet. The hold instant would have to track the gate's start within about 1 ps over the
   corners, or the sign path must read where the drain's slope is small. The row offset_slope is
   pending with these figures. For the SAR at ss_cold to read code 1 (-27 mV at the start of the
   gate's rise, forced-code map of commit 5da9591) positive, the trip must lie below -27 mV,
   whereas this bench gives +4.2 and +13.7 mV at ss_cold; so the real drain's fall there is not
   reproduced by the bench's shape, and that calibration's error is not yet explained by it.
