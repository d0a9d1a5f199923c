The drawn core has no zero crossing at the switch's threshold at tt and ff_cold
==============================================================================

Symptom
   The pa bench now reads the drain where GATE crosses the switch's own threshold (0.65 V at tt,
   from a DC run of the drawn switch at 25 mV drain). At tt, code 8, trim 1 the drain there is
   +252 mV and rising at 13 mV/ps. The forced-code map of the extracted core
   (``doc/code_map.md`` as of commit e5149e1) finds no code and trim at tt or ff_cold where the reading reaches 0 V.
   Its smallest values are about +26 mV at tt (trim 3, code 9) and +81 mV at ff_cold (trim 3,
   code 9). Over trims 0 to 2 at tt and ff_cold the reading falls as the code rises, so the whole
   bank lies on the falling branch there. At ss_cold it has a valley near code 3 and rises above
   it, crossing 0 V at trims 2 and 3 only.

Cause
   The drain passes its minimum (about 50 mV at tt, code 8) as GATE starts to rise, 25 ps before
   the threshold crossing. In those 25 ps the network's current has already reversed and the
   gate's edge couples into the drain through the switch's gate-drain capacitance and the 88 fF
   of extracted GATE-to-DRAIN wiring in pa_sw, so the drain climbs to +252 mV before the channel
   forms. This is the kick recorded in the note on the gate's kick, now seen on the drawn core at
   every corner. The model that placed the crossing at the threshold (about -34 mV at tt, code 8)
   has no gate-drain coupling.

Consequence
   A SAR that reads the sign of the drain at the threshold reads "C1 too large" at every code at
   tt and ff_cold and walks to code 0. Under the trim rule every trim is then invalid and the
   search ends at trim 3, code 0, whose steady peak is 2.21 V at tt and 2.47 V at ff_cold (same
   map). The loss that the kick causes is small: the channel dumps about 2 pF charged to 0.25 V,
   about 0.15 mW at tt.

Fix
   The pa bench keeps the threshold reading as ``v_on_mv`` with its slope (``slope_on_mv_ps``),
   and the row ``zvs_code`` is held on it, so it stays unmet and pending. The sign path keeps its
   hold at the start of the gate's rise, where the drain still crosses 0 V inside the bank at
   every corner, until the plan's operating branch is revised: a calibration that seeks the
   valley of the turn-on voltage (the sign of the drain's slope at turn-on) or a re-size and gate
   wiring cut that move the drain's minimum onto the threshold belong to that revision.
