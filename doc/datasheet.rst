kaw-classe-trimmed-pa datasheet
===============================

The IP is a single-ended class-E power amplifier for 2.44 GHz on SKY130. A thin-oxide nfet_01v8
switch, 1.5 mm wide, is driven by tapered CMOS inverters from the 1.8 V supply and runs from a
0.5 V drain supply. The shunt capacitance C1 is the switch's own drain capacitance, a fixed MIM
capacitor and a 4-bit binary MIM bank. At start-up a SAR sets the bank code so that the drain is at
0 V when the switch's gate starts to rise. All figures in this document are from schematic
simulations of the transistors, unless marked as the model.

Changes from the published stage
--------------------------------

The stage follows the published single-ended class-E of "Streamlined Design of SiGe Based Power
Amplifiers" (choke, shunt C1, series L2-C2 and a Pi of shunt La, series Cm and shunt Lb). It
differs in three ways.

- The switch is a thin-oxide nfet_01v8 on a 0.5 V drain supply, which keeps the peak drain voltage
  under 1.98 V. A thick-oxide switch was rejected because its output capacitance alone exceeds the
  C1 that an 8 dBm load needs. At 1.5 mm the thin-oxide switch has 0.85 pF at 0.5 V (1.07 pF at
  0 V, 0.69 pF at 1.8 V; scratch AC runs of pa_sw at tt, schematic), which is already a fifth of
  the typical ZVS C1 of 4 pF.
- The stage is sized with finite-QL, finite-choke forms at QL 2.5, not the infinite-QL forms, and
  checked with a periodic steady-state solution of the lossy network.
- A series Lt-Ct trap resonant at 4.88 GHz sits across the 50 ohm load. Without it the second
  harmonic is -16.6 dBc at the design point (model, ``make study``), against -30.8 dBc with it
  (cal at tt, schematic, CI run).

Design point
------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - Drain load R
     - 4.0 ohm
     - tank ESR included
   * - Tank
     - L2 0.652 nH, C2 27.2 pF
     - QL 2.5, X/R 1.9
   * - Pi
     - La 0.667 nH, Cm 6.73 pF, Lb 0.413 nH
     - Q 1.05 times the L-match's, inductors at Q 12
   * - Trap
     - Lt 0.400 nH, Ct 2.66 pF
     - resonant at 4.88 GHz
   * - Choke L1
     - 20 nH
     - Q 40 as a parallel loss, 0.2 ohm DC resistance
   * - Switch
     - nfet_01v8, 300 fingers of 5 um, L 0.15 um
     - Ron 0.525 ohm at tt
   * - C1 fixed
     - 1.25 pF MIM
     - puts ZVS at code 8 at tt
   * - Bank LSB
     - 0.096 pF at the drain
     - 22 mV of turn-on drain voltage for each code at tt

The values come from the sizing code (``make netlist``). Ron and the LSB are from the model bench
and the forced-code sweep at tt (schematic). The sizing study (model) over MIM 0.885 to 1.115, on-fraction 0.47 to 0.53, drain supply and switch corner
is in ``doc/sizing_study.md``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RF_IN
     - input
     - carrier, 0 to VDD square wave at 2.44 GHz, 6 fF
   * - EN
     - input
     - high runs the stage; low holds the switch off and stops the divider
   * - DRAIN
     - inout
     - switch drain, to the choke and the tank
   * - VD
     - supply
     - drain supply, 0.475 to 0.525 V, and the bank's bias
   * - VDD
     - supply
     - driver and logic supply, 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - B0 to B3
     - input
     - bank code, from the calibration logic
   * - LAT_EN
     - input
     - enables the latch's clock during calibration
   * - DEC
     - output
     - 1 when the drain was above 0 V at the last turn-on
   * - CLK_CAL
     - output
     - carrier divided by 16, 152.5 MHz

The calibration logic pa_cal has the ports clk, rst_n, start, ovr_en, ovr_code[3:0], dec, code[3:0],
lat_en and done.

Operating sequence
------------------

1. Start the carrier at RF_IN.
2. Raise EN. VD may be up already or rise after EN.
3. Once VD has settled, release rst_n and raise start. The SAR reads the drain's sign only, so a
   calibration run while VD is still rising decides on offsets. After 8 cycles of CLK_CAL the SAR tries each bit from the MSB,
   waits 2 cycles, takes 3 decisions and keeps the bit on a majority of "drain below 0 V". done
   rises and lat_en falls after about 36 cycles (235 ns from start at tt).
4. To stop, bring VD to 0.2 V or below with the carrier running, then lower EN. The carrier may
   stop only while EN is low.

EN falling with the carrier running at full VD lets the choke ring with C2 and the drain reaches
2.36 V at ff_cold (stop bench, ``vpk_en_first_v``). A carrier held high with EN high drives the
drain to 11 V at ff_cold (``vpk_unsafe_v``). In the order above the drain stays at or below
1.79 V (``vpk_v``, ``vpk_shutdown_v``, stop bench at every corner).

Override codes below 3 are unsafe at tt: the forced-code runs read 2.10 V at code 0 and 2.03 V at
code 2 (pa bench at tt). At ff_cold every code is safe, with 1.86 V at code 0 and 1.69 V at code 15
(pa bench at ff_cold). The ss corners have not been measured at the ends of the range.

Characteristics
---------------

.. figure:: plots/code_sweep_tt.png

   Forced-code sweep at tt, schematic (``make plots``, pa bench at codes 0 to 15). The drain
   voltage where the gate starts to rise crosses 0 V between codes 8 and 9, and stays negative
   down to code 0, so the SAR's decisions are monotonic over the whole range at tt.

Calibrated from power-up with the SAR in d_cosim (cal bench in the CI run), schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Calibrated code
     - 8
     - 12
     - 12
     - 0
     - 1 to 14
   * - Pout (dBm)
     - 8.06
     - 4.83
     - 5.21
     - 8.52
     - at least 8
   * - Drain efficiency (%)
     - 31.5
     - 32.5
     - 34.1
     - 24.5
     - at least 30
   * - Total supply power (mW)
     - 54.3
     - 36.3
     - 35.7
     - 72.2
     - at most 70 at tt
   * - Second harmonic (dBc)
     - -30.8
     - -28.1
     - -27.8
     - -15.3
     - at most -30 at tt
   * - Peak drain voltage over the run (V)
     - 1.80
     - 1.55
     - 1.60
     - 1.94
     - at most 1.98

At tt the calibration ends at code 8, the code at which the forced-code sweep finds the drain at
0 V when the gate starts to rise. At ss the latch samples about 125 ps late and the calibration
ends at code 12, against a ZVS code of about 3 (``doc/notes/latch_late.rst``). At ss_hot even the
ZVS code gives only 5.6 to 5.9 dBm. At ff_cold no code gives ZVS, because the low MIM corner takes
the tank below the ZVS edge (``doc/notes/zvs_edge.rst``), and the SAR ends at code 0. These rows
are open in ``signoff/pending``.
