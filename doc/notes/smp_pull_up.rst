Sampling switches barely on at ss_cold, and a full-VDD SMP that moved the trip
==============================================================================

Symptom
   In the calibration at ss_cold the track-and-hold read the drain positive at codes 2 and 1
   where the drain at turn-on was -85 and -166 mV. SMP, the sampling switches' gate, reached only
   1.28 to 1.34 V at ss_cold and 1.73 V at tt before the hold (probe runs of the latch bench on
   commit 9a2ef56, schematic latch, not kept).

Cause
   SMP is not at a DC level when it stops. REP is low for only about 140 ps before turn-on, and
   in that window SMP is pulled up through two 8 um PMOS in series (gates REP and TRK_B), which
   charge the two 10 um switch gates at about 12 mV/ps early and 4 mV/ps late. Widening the
   pull-up would load REP, which sets the hold instant. The aperture row at ss_cold (+0.7 ps)
   was good partly because the switches were barely on, which moves the effective sample earlier.

What was tried
   A separate pull-up from a copy of the replica's first stage, gated with TRK, drove a 12 um PMOS
   on SMP and released about 40 ps before REP's rise. The series pair was cut to 1 um, the pull-
   down made low-threshold and the replica's second PMOS widened from 9.6 to 16 um. SMP then
   reached 1.77 V at tt and 1.58 V at ss_cold, and the hold instant stayed within 5 ps (+4.0 ps
   at tt, -2.6 ps at ss_cold). But the trip referred to the drain moved from -5.0 to -24.4 mV at
   tt, outside one LSB, and at ss_cold the latch bench's servo had not settled after its 48
   decisions (+25.5 mV). The comparator still tripped at the same SNS - REF (-3.9 against
   -3.6 mV), so the change moved the mapping from the drain to SNS. All runs of one sample,
   schematic latch, in a working copy that was not kept.

   A draft of the latch bench with a drain falling through turn-on (about 9 mV/ps measured at
   the gate's 10 % crossing) put the trip at -78.5 mV at tt and -60.2 mV at ss_cold with the
   present latch. SNS - REF at the trip was -37 mV against -3.6 mV with a flat drain, so the hold
   reads SNS about 10 ps before the gate's 10 % crossing. A higher SMP does not change that.

Fix
   None yet. The present latch stays. The sloped drains, the pull-up and the divider re-cut that
   a higher SMP needs stand in the pending list (latch_slope).
