kaw-classe-trimmed-pa datasheet
===============================

The IP is a single-ended class-E power amplifier for 2.44 GHz on SKY130. A thin-oxide nfet_01v8
switch, 1.5 mm wide, is driven by tapered CMOS inverters from the 1.8 V supply and runs from a
0.5 V drain supply. The shunt capacitance C1 is the switch's own drain capacitance, a fixed MIM
capacitor and a 4-bit binary MIM bank. At start-up a SAR sets the bank code so that the drain is at
0 V when the switch's gate starts to rise. It runs at up to three settings of a 2-bit trim of the
Pi's series capacitor Cm, and the lowest trim at which the code falls inside the bank is kept.
Each figure names its run and whether it comes from the schematic, the extracted layout of the
drawn blocks (pa_sw, pa_bank, pa_drv_out) or the model.

Changes from the published stage
--------------------------------

The stage follows the published single-ended class-E of "Streamlined Design of SiGe Based Power
Amplifiers" (choke, shunt C1, series L2-C2 and a Pi of shunt La, series Cm and shunt Lb). It
differs in four ways.

- The switch is a thin-oxide nfet_01v8 on a 0.5 V drain supply, which keeps the peak drain voltage
  under 1.98 V. A thick-oxide switch was rejected because its output capacitance alone exceeds the
  C1 that an 8 dBm load needs. At 1.5 mm the thin-oxide switch has 0.85 pF at 0.5 V (1.07 pF at
  0 V, 0.69 pF at 1.8 V; scratch AC runs of pa_sw at tt, schematic), which is already a fifth of
  the typical ZVS C1 of 4 pF.
- The stage is sized with finite-QL, finite-choke forms at QL 2.5, not the infinite-QL forms, and
  checked with a periodic steady-state solution of the lossy network.
- A series Lt-Ct trap resonant at 4.88 GHz sits at the Pi's low-impedance node a. Across the 50 ohm
  load, as first built, Lb had to cancel its f0 susceptance and lost 29 % of the drain's power; at
  node a the trap costs about 1 % (model, ``make study``). The second harmonic at tt is -37.6 dBc
  (cal, run 85e0fe9, extracted).
- A 2-bit trim of Cm (pa_ltrim, sections of 0.47 pF) restores the load's X/R over the MIM spread,
  which otherwise moves it from 1.05 to 2.59 and leaves no C1 with ZVS at cap low.

Design point
------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - Drain load R
     - 4.0 ohm
     - tank ESR included, X/R 1.8 with the trim at 1.5
   * - Tank
     - L2 0.652 nH, C2 23.3 pF
     - QL 2.5
   * - Pi
     - La 0.316 nH, Cm 5.89 pF, Lb 0.713 nH
     - Cm is 5.08 pF fixed and three 0.47 pF trim sections (trim 0 to 3 switches 0 to 3 of them)
   * - Trap
     - Lt 0.200 nH, Ct 5.32 pF
     - at node a, resonant at 4.88 GHz
   * - Choke L1
     - 20 nH
     - Q 40 as a parallel loss, 0.2 ohm DC resistance
   * - Switch
     - nfet_01v8, 300 fingers of 5 um, L 0.15 um
     - 0.554 ohm at tt including the strap estimate (pa_sw ron bench, extracted)
   * - C1 fixed
     - 0.12 pF MIM
     - the drawn switch and bank supply the rest
   * - Bank LSB
     - 0.090 pF at the drain
     - pa_bank ratio bench, extracted

Inductors are lumped parts off the core with Q 12 at f0. The values come from the sizing code
(``make netlist``); the sizing study (model) is in ``doc/sizing_study.md``.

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
   * - T0, T1
     - input
     - load trim code, from the calibration logic
   * - NODE_A, RF_OUT
     - inout
     - the Pi's node a and the 50 ohm node, across which pa_ltrim sits
   * - LAT_EN
     - input
     - enables the latch's clock during calibration
   * - DEC
     - output
     - 1 when the drain was above 0 V at the last turn-on
   * - CLK_CAL
     - output
     - carrier divided by 16, 152.5 MHz

The calibration logic pa_cal has the ports clk, rst_n, start, ovr_en, ovr_code[3:0], ovr_trim[1:0],
dec, code[3:0], trim[1:0], lat_en and done.

Operating sequence
------------------

1. Start the carrier at RF_IN.
2. Raise EN. VD may be up already or rise after EN.
3. Once VD has settled, release rst_n and raise start. The SAR reads the drain's sign only, so a
   calibration run while VD is still rising decides on offsets. The logic sets trim 0, waits
   8 cycles of CLK_CAL for the sense bias, then tries each code bit from the MSB. Each trial sets
   its new bit one cycle before it clears the old one, lets the bank settle for 2 cycles and keeps
   the bit on a majority of 3 decisions of "drain below 0 V", each read on the rising edge of
   CLK_CAL after its hold. A SAR has found the crossing when it ends at a code from 1 to 14, and
   the trims follow the table below. Between SARs the code moves to 8 (or to the kept code) before
   the trim changes, the trim and the code never change on the same cycle, and a trim step that
   would flip both bits clears one first. done rises and lat_en falls 38 cycles after start when
   one SAR is run and at most 98 cycles (643 ns) after start when three are run (logic bench of
   commit 98bccfe).

   .. list-table:: Trim search
      :header-rows: 1

      * - SAR at trim
        - ends at 1 to 14
        - ends at 0
        - ends at 15
      * - 0
        - done
        - SAR at trim 2
        - done
      * - 2
        - SAR at trim 1
        - SAR at trim 3
        - SAR at trim 1
      * - 1
        - done
        - done, or trim 2's code if trim 2 ended inside the bank
        - done, or trim 2's code if trim 2 ended inside the bank
      * - 3
        - done
        - done
        - done

4. To stop, bring VD to 0.2 V or below with the carrier running, then lower EN. The carrier may
   stop only while EN is low.

EN falling with the carrier running at full VD lets the choke ring with C2 and the drain reaches
2.36 V at ff_cold (stop bench, ``vpk_en_first_v``). A carrier held high with EN high drives the
drain to 11 V at ff_cold (``vpk_unsafe_v``). In the order above the drain stays at or below
1.79 V (``vpk_v``, ``vpk_shutdown_v``, stop bench at every corner).

The safe override range was measured on the first network only and is not restated here.

Characteristics
---------------

Calibrated from power-up with the logic in d_cosim (cal bench, run 85e0fe9), with pa_sw,
pa_bank and pa_drv_out from their extracted layouts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Calibrated code and trim
     - 0, 3
     - 0, 1
     - 0, 1
     - 0, 3
     - code 1 to 14
   * - Pout (dBm)
     - 8.73
     - 7.27
     - 8.30
     - 11.02
     - at least 8
   * - Drain efficiency (%)
     - 30.4
     - 29.1
     - 32.1
     - 37.0
     - at least 30
   * - Total supply power (mW)
     - 62.8
     - 48.4
     - 51.1
     - 82.2
     - at most 70 at tt
   * - Second harmonic (dBc)
     - -37.6
     - -30.6
     - -31.0
     - -26.8
     - at most -30 at tt
   * - Peak drain voltage over the run (V)
     - 2.22
     - 1.80
     - 1.93
     - 2.48
     - at most 1.98

The table above is from run 85e0fe9, whose latch was clocked from G_PRE and sampled the drain
73 to 123 ps after the switch turned on, so every run ended at code 0. The latch now holds SNS
and REF with a track-and-hold whose switches' gate is a replica of the last driver stages from
pa_drv's TAP, inverted by one strong stage, and decides with a PMOS-input StrongARM. It samples
within 3.4 ps of the switch gate's start at every corner (aperture, run
``build/latch_runs/ap8``, schematic latch) and trips within 7 mV of zero drain (latch, runs
``build/latch_runs/lt7`` and ``lt6``, schematic latch). With it, cal calibrates to code 5, trim 1 at tt (9.07 dBm, 36.9 %
drain efficiency, 62.0 mW in all, 1.89 V peak); the forced-code runs place the ZVS code near 5
there (pa bench, extracted, run 85e0fe9: -23 mV at code 3, +58 mV at code 8). At ss_hot it ends
at code 2, trim 0 (7.61 dBm, 32.2 %), at ss_cold at code 0, trim 3 (7.34 dBm, 28.6 %), and at
ff_cold at code 12, trim 3 (10.44 dBm, 42.3 %, 2.35 V peak, 76.6 mW). All cal figures from run
``build/latch_runs/cal2``: extracted switch, bank and last driver stage, other blocks schematic.
These rows stay open in ``signoff/pending``.

.. figure:: plots/code_sweep_tt.png

   Forced-code sweep at tt of the first network, schematic. It is kept until the sweep is rerun
   on the second network.
