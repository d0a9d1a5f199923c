Off trim section clamps its plate
=================================

Symptom
-------

The pa bench's prints of the trim switches' terminals (run u4, commit 8876956 with the solver
option klu, extracted switch, bank and last driver stage, code 8, trim 1) show each off
section's plate swinging from -0.742 to +1.175 V at ff_cold and from -0.670 to +1.110 V at tt
(-0.561 V at ss_hot and -0.613 V at ss_cold at their low peaks). The plate was meant to sit at
mid-rail and swing about +-0.9 V around it.

Cause
-----

The plate follows the 50 ohm node through its MIM almost one to one, so it swings about 1.9 V peak
to peak. It starts at 0 V with the supplies, and the section's own switch, with its gate at 0 V,
conducts as soon as the plate falls below about -0.6 V. That clamp holds the plate's mean near
0.25 V, and the 200 kohm bias cannot pull it up against a 90 um switch. With 20 kohm (one run at
ff_cold and tt, not kept) the low peak was still -0.725 V at ff_cold. An off section therefore
conducts at every negative peak, which the study's off-section model (80 fF at the plate) does not
include.

Fix
---

Not built. The plate must stay above VSS by more than the switch's threshold at the negative peak,
so both switch terminals need a DC level of their own: sections isolated by MIM on both sides and
biased at mid-rail, or a deep n-well switch whose body follows the plate. Either changes Cm's
sections and their loss, so it goes through the study first.
