mult does not multiply a kit transistor
=======================================

Symptom
   A switch written as one 5 um finger with ``mult=150`` for each row drew the current of a single
   finger (scratch plain-ngspice DC run of pa_sw, schematic), while ``m=10`` gave ten times the
   current. The planted fault fails func_tt in every CI run.

Cause
   The kit's MOS subcircuits use ``mult`` only to scale their mismatch. The device card inside has
   no multiplier. The same holds for ``sky130_fd_pr__cap_mim_m3_1``.

Fix
   Wide devices take the total ``w`` with ``nf`` fingers, and large capacitors are repeated
   instances. A device wider than 1010 um has no model bin, so the switch is two rows of 150
   fingers. The same slip is kept as a planted fault (``tests/faults/switch_mult.patch``).
