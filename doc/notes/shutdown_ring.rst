Drain rings above 1.98 V when EN falls at full VD
==================================================

Symptom
   With the PA running at code 8 and EN falling while the carrier runs, the drain peaks at 2.23 to
   2.41 V at ff_cold over eight carrier phases (stop bench and scratch runs at ff_cold, schematic).
   The steady-state peak before the shutdown is 1.64 V.

Cause
   The choke carries about 55 mA when the switch stops. It rings with C2 and the drain
   capacitance near 230 MHz, where La nearly shorts node a, so the 50 ohm load hardly damps the
   ring. The drain then swings to -0.57 V and forward-biases the switch's drain junction. The
   carrier phase at which EN falls does not help: the lowest peak over the phases is 2.23 V.

Fix
   The datasheet's order brings VD to 0.2 V or below with the carrier running before EN falls. In
   that order the stop bench, which runs code 8, trim 1 only, reads at most 1.19 V at shutdown
   and 1.79 V through carrier stops and restarts, held by the rows ``shutdown_vpk`` and ``stop_vpk`` (CI run, schematic). An abort at full
   VD still reaches 2.36 V (``vpk_en_first_v``) and stays pending as ``shutdown_damping``.
