Sense bias far from its level at the first decisions
====================================================

Symptom
   At ss_cold the bias at the latch's input (SNS less REF less 0.45 of the drain, at the turn-ons
   the latch holds) was -97 mV 40 ns after EN and -54 mV at the last hold before the first trim
   decisions, about -110 mV referred to the drain. At tt it was -84 mV at 40 ns and never came
   within 5 mV in the 130 ns of the sense bench. These are runs of the sense bench on commit
   9a2ef56 before the precharge, schematic sense, extracted switch, bank and last driver stage, in
   a working copy that was not kept; the time constants below are fitted to them.

Cause
   The supplies ramp in the first 2 ns and EN rises at 5 ns, so the mean and level nodes have had
   about 3 ns to charge and start near 40 mV and 20 mV. They then settle through their 50 kohm
   sources and 1 pF with time constants of 65 to 90 ns. The drain is no help before EN: VD's step
   rings through the choke, and its mean settles 7 to 13 mV below VD from the choke's resistance.

Fix
   pa_sense takes EN, VD and VDD. A pulse from EN's rise (an RC delay and a NAND, 15 ns at tt and
   20 ns at ss_cold) switches the mean node to VD, the level node and REF to 11/20 of VD, and SNS
   to VD plus 0.466 of the drain's swing. After the pulse the bias stays within 5 mV from 8.6 to
   21.3 ns after EN at the four corners (sense bench, schematic sense, CI run of commit 2df07a3).
   The worst sample after the pulse is +3.7 mV at ss_cold. The latch's kickback moves the bias
   by 15 to 17 mV at the turn-on after each hold and dies out before the next hold, so the bench
   reads the bias at the held turn-ons only.
