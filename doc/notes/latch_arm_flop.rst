The latch's arming flop let the hold through late
=================================================

Symptom
   First, with always-on weak keepers (L = 1 um) on the flop's master and slave nodes, ARM never
   rose: the master's 0.42 um transmission gate and the request gate could not overturn the
   keeper within REP's 205 ps high half. Then, with clocked feedback and the flop clocked from
   REP, the aperture bench gave -4.4 ps at tt and -3.3 ps at ff_cold but -135 ps at ss_hot and
   -133 ps at ss_cold (run ``build/latch_runs/ap5``, schematic latch).

Cause
   The slave's path from REP's fall to ARM's rise (a clock inverter, the slave passing a 1 on its
   n-side, two inverters) took 230 ps at ss_hot, more than REP's 224 ps low half. ARM then rose
   while REP was already high, and the hold stack pulled TRK low at once, 100 ps after the gate's
   turn-on, instead of at REP's next rise.

Fix
   Keepers are closed only in the opposite clock phase. The flop is clocked from TAP, whose fall
   comes 80 ps before REP's, through a 1.68/0.84 um clock inverter; the slave passes a 0 on its
   n-side and ARM is one 2/1 um inverter from the slave node. At ss_hot ARM now rises 120 ps after
   REP's fall and 100 ps before its next rise (standalone run of the aperture deck, schematic).
