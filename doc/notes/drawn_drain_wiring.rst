Drawn switch and bank move the ZVS code down by five codes
==========================================================

Symptom
   With pa_sw, pa_bank and pa_drv_out simulated from their extracted layouts, the forced-code
   sweep at tt (trim 1) read +72 mV at code 6 and +126 mV at code 8, so the drain crossed 0 V
   near code 3 where the schematic had put it between codes 7 and 8. Run: ``signoff sim
   signoff/classe_pa.toml pa --corner tt --at code=6,7,8,9,10`` (extracted layout).

Cause
   The drain bus of the switch (metal 2 to 5 between its two rows) and the top-plate bands of
   the bank add capacitance at the drain that the schematic's 80 fF wire estimate leaves out.
   The bank alone gives 1.669 pF at code 0 extracted against 1.284 pF on the schematic, and
   its LSB is 89.7 fF against 95.8 fF (``signoff run signoff/pa_bank.toml``).

Fix
   The fixed MIM of pa_bank went from 0.92 pF (21.3 um square) to 0.12 pF (7.6 um square),
   drawn at the first row's top-plate band. The same sweep then gives -7 mV at code 7 and
   +17 mV at code 8 (extracted layout), so code 8 is within one LSB of ZVS again. The fixed
   MIM has no room left for a further shift: a larger drain bus would need a smaller unit.
