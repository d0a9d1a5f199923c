Two sampling gates that did not track the switch gate
======================================================

Both were tried while moving the latch's hold off the drooping TRK node (see the note on the
servo trip). All runs below are standalone runs of the aperture and latch decks with pa_latch
swapped, schematic, not kept.

A lock switch in series behind the sampling switch
   Symptom: with the sampling switch gated by a copy of G_PRE on the input side and a second
   switch gated by TRK on the hold side, TRK fell only 70 to 100 ps after the sample at tt, and
   the second switch's channel charge, with the first switch already open, pulled both hold
   nodes down by 0.35 V to -0.49 V, where the hold switch's junction and gate conduct again.
   Cause: the hold side of a series pair has nowhere else to put the second switch's charge, and
   the four stages from the sample to TRK's fall were slow against the half period.
   Fix: dropped; one switch per input, its pull-up cut by the lock instead.

Sampling switches gated by a copy of G_PRE
   Symptom: a 1/25 copy of pa_drv's xi5 driving the switches' gates directly (SMP) sampled at
   +1 ps at tt but +18 ps at ss_hot, +52 ps at ss_cold and -14 ps at ff_cold (aperture deck
   with the drain starting at 0 V).
   Cause: G_PRE's copy falls at about 15 mV/ps, and the switches open when it crosses SNS plus
   an nfet threshold, while GATE's 10 % crossing is set by pa_drv_out's pfet threshold. At
   ss_cold the nfet opens earlier and the pfet turns on later, at ff_cold the reverse, and the
   slow edge turns each 0.1 V of threshold into about 7 ps.
   Fix: the switches' gate is REP inverted by one strong stage, so that its edge is fast and the
   threshold crossing costs a few ps at most (see the note on the servo trip).
