Drain read at the switch threshold carries the gate's kick
=========================================================

Symptom
   The first forced-code sweep at tt read the drain at the instant the switch gate crossed the
   switch threshold (0.67 V). The reading never reached 0 V at any code: its minimum was
   +163 mV near code 11, so the SAR could only have walked to code 0.

Cause
   The rising gate couples into the drain through the switch's gate-drain capacitance before the
   channel forms. At tt and code 8 the drain is -8 mV when the gate crosses 10 % of VDD, +74 mV at
   0.45 V and +167 mV at 0.67 V. The charge is dumped by the channel a few picoseconds later and
   costs about 0.2 mW, so it is no loss of ZVS, only a wrong place to look.

Fix
   The turn-on drain voltage is taken where the gate starts to rise, at 10 % of VDD, in the pa
   bench (``v_on_mv``) and as the latch's reference instant in the aperture bench (``lead_ps``).
   With that definition the sweep gives -46, -30, -7, +15 and +40 mV at codes 6 to 10, so code 8
   is the ZVS code at tt (run: ``signoff sim signoff/classe_pa.toml pa --corner tt --at
   code=6,7,8,9,10``, schematic).
