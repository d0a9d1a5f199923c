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
     - carrier, a 50 % square wave from 0 to VDD at 2.44 GHz, driven from 50 ohm with 30 ps
       edges as in the benches, 6 fF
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

The tolerance to RF_IN's duty error is narrow at the slow corners and is not characterised. A
carrier high for slightly more than half the period, such as one driven from a kit clock buffer,
holds the switch on at ss_cold, so the stage stops switching; a shorter high time lowers Pout
there.

The calibration logic pa_cal has the ports clk, rst_n, start, ovr_en, ovr_code[3:0], ovr_trim[1:0],
dec, code[3:0], trim[1:0], lat_en and done.

Operating sequence
------------------

1. Hold EN low while the supplies rise. Raise it only once VDD is within 1.62 to 1.98 V and the
   carrier runs. With EN high while VDD rises, the driver holds the switch on until it can
   switch, the choke's current grows, and the drain rings far above 1.98 V once the driver
   starts to switch.
2. Start the carrier at RF_IN.
3. Raise EN. VD may be up already or rise after EN. EN's rise switches the drain sense's bias
   nodes to their levels for VD for 15 ns (20 ns at ss_cold), so that the bias at the latch is
   within 5 mV from 8.6 to 21.3 ns after EN (sense bench at the four corners on commit dd77966,
   schematic sense). VD must be up within that time for the precharge to hold.
4. Once VD has settled, release rst_n and raise start. The SAR reads the drain's sign only, so a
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

5. To stop, bring VD to 0.2 V or below with the carrier running, then lower EN. The carrier may
   stop only while EN is low.

EN falling with the carrier running at full VD lets the choke ring with C2 and the drain reaches
2.28 V at ff_cold (stop bench, ``vpk_en_first_v``). A carrier held high with EN high drives the
drain to 12.3 V at ff_cold (``vpk_unsafe_v``). At code 8, trim 1, the only word the stop bench
runs, the drain stays at or below 1.69 V in the order above (``vpk_v``, ``vpk_shutdown_v``, stop
bench at every corner). All from run stop4 of commit dd77966, extracted switch, bank and last
driver stage. At other words the peak through the same order is that of steady operation at the
word: at ss_cold's calibrated word (code 0, trim 3) the steady peak is 2.003 V (code map of commit
5da9591, extracted core), so the drain exceeds 1.98 V there.

The safe override range was measured on the first network only and is not restated here.

Characteristics
---------------

Calibrated from power-up with the logic in d_cosim (cal bench) with pa_sw, pa_bank and pa_drv_out
from their extracted layouts and the other blocks from their schematics, in the CI run of commit
e05739c, which repeats the CI run of commit 2df07a3 to the digits shown. The figures assume the
cal bench's supply feed: VDD through 1 ohm and VD through 0.1 ohm, with a 1 nF bypass on VD at
the choke, and a 50 % carrier from 50 ohm with 30 ps edges. At ss_cold this feed leaves VDD at
the pins below the corner's 1.62 V, and the calibrated word and Pout there depend on it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Calibrated code and trim
     - 5, 1
     - 1, 0
     - 0, 3
     - 12, 3
     - code 1 to 14
   * - Pout (dBm)
     - 9.06
     - 7.54
     - 7.29
     - 10.42
     - at least 8
   * - Drain efficiency (%)
     - 36.9
     - 31.7
     - 28.5
     - 41.9
     - at least 30
   * - Total supply power (mW)
     - 61.9
     - 48.5
     - 49.2
     - 76.7
     - at most 70 at tt
   * - Driver power (mW)
     - 40.1
     - 30.5
     - 30.4
     - 50.4
     - at most 35 at tt
   * - Second harmonic (dBc)
     - -41.6
     - -32.0
     - -29.8
     - -30.3
     - at most -30 at tt
   * - Peak drain voltage over the run (V)
     - 1.81
     - 1.62
     - 1.98
     - 2.18
     - at most 1.98
   * - Calibration done after start (ns)
     - 614
     - 254
     - 609
     - 608
     -

Pout, drain efficiency, the calibrated code at ss_cold and the peak at ss_cold and ff_cold miss
their limits and stand in ``signoff/pending``. At ss_hot no trim and code reaches 8 dBm, and Pout
is also below 8 dBm at typical process at 85 C with VDD at 1.62 V and VD at 0.475 V. At ss_hot
with the passives at their low corner the bank does not reach ZVS at any trim, and the
calibration there ends at code 0 with Pout further below 8 dBm and drain efficiency below 30 %;
these crossings are not in the table. At ss_cold the track-and-hold reads a falling drain about
10 ps early, so the SARs at trims 0 and 2 end at code 0 and the search keeps trim 3. At ff_cold the search ends at trim 3, code 12, near
that trim's crossing, and the run's peak drain voltage is 2.175 V against a steady 1.90 V at
the final code. The peak at ss_cold is 1.982 V.

The Python model (``benches/model.py``) solves the stage's periodic steady state with the
extracted switch tabulated over gate and drain voltage, the drain node and the load trim from
AC runs of the drawn blocks, and the trim's buffered bits from a transient run of pa_ltrim. Against
pa runs of the core (extracted switch, bank and last driver stage, 5 ps steps) its Pout is within
0.15 dB at every word the calibration sets at the four corners (worst at ss_cold, trim 3, code 0,
the calibrated word there, where the model is 0.15 dB low) and within 0.06 dB at codes 4, 8 and 12
with trim 1 (CI run of commit f03e482). Its sweeps over supply and temperature are not built yet.

.. figure:: plots/code_sweep_tt.png

   Forced-code sweep at tt of the first network, schematic. It is kept until the sweep is rerun
   on the second network.
