Vote logic on the half-period path from the falling-edge sample
===============================================================

Symptom
   With DEC taken by a falling-edge flop whose output fed the majority vote and the SAR registers
   directly, ``make flow`` met timing with 0.168 ns of setup slack at ss_100C_1v60. OpenSTA on the
   same routed layout with the ss_n40C_1v60 library and ``flow/constraint.sdc`` gave -0.328 ns
   (routed layout with extracted parasitics). The flow's slow corner is ss_100C_1v60, and 100 C lies
   outside the IP's range while -40 C is inside it.

Cause
   The path from the falling-edge flop through the vote adder, the trial word and the register
   enable had half a clock period (3.28 ns). The flop's clock-to-output delay alone was 0.89 ns at
   ss_100C_1v60, and the flops are slower cold.

Fix
   A rising-edge flop now takes the falling-edge sample, so the vote logic has a whole period. A
   trial takes 6 cycles instead of 5 (2 to settle, 3 samples, 1 to decide), and done rises 47
   rising edges after start instead of 41. After the change ``make flow`` gave 1.518 ns of setup
   and 0.163 ns of hold slack, and OpenSTA at ss_n40C_1v60 gave 1.468 ns and 0.341 ns on the same
   routed layout.
