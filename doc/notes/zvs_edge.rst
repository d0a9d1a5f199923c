No shunt capacitance gives ZVS at cap low
=========================================

Symptom
   The sizing study finds no point that holds ZVS at ff_cold (MIM 0.885) with on-fraction 0.47 and
   0.53 while keeping 8 dBm at ss_hot (MIM 1.115). The transistors agree: at ss_hot the forced-code
   sweep crosses 0 V between codes 2 and 4, with 5.9 dBm there.

Cause
   The series Cm of the Pi and C2 move with the MIM corner. At low MIM they remove reactance, the
   tank's X/R falls below the ZVS edge of this low-QL stage (about 1.6 at on-fraction 0.5 with the
   trap), and the drain cannot reach 0 V at turn-on with any C1. At high MIM X/R rises, and with
   the slow switch and 0.475 V the power falls by 2 to 3 dB.

Fix
   None within a C1-only trim. The study table is recorded (``make study``), and the design point
   was chosen to keep ZVS and 8 dBm at tt. A second trim of the load reactance, or a Pi with less
   MIM sensitivity, is the choice left for the next design review. The rows stay pending.
