Crossings of the ranges
=======================

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow, besides the four corners of the sign-off (``make crossings``, configuration
``benches/crossings.toml``, schematic). The slow and cold crossing is the sign-off corner ss_cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - VD
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.62 V
     - 0.475 V
     - 85 C
     - typical
   * - ss_cap_low
     - ss
     - 1.62 V
     - 0.475 V
     - 27 C
     - low
   * - ff_cap_high
     - ff
     - 1.98 V
     - 0.525 V
     - 27 C
     - high

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cap_low
     - ff_cap_high
     - Limit
   * - drive: on-fraction at the switch threshold
     - 0.473
     - 0.494
     - 0.508
     - 0.47 to 0.53
   * - drive: gate rise, 20-80 % (ps)
     - 57.5
     - 59.9
     - 42.9
     - 50 at tt
   * - drive: driver power (mW)
     - 28.0
     - 26.1
     - 44.0
     - 45
   * - ctrl: code against a ZVS code of 5
     - 5
     - 5
     - 5
     - 5
   * - latch: offset at the inputs (mV)
     - -0.70
     - -1.92
     - 0.24
     -
   * - latch: offset referred to the drain (mV)
     - -15.6
     - -22.0
     - 1.2
     - -22 to 22
   * - pa at code 8: drain at turn-on (mV)
     - 46
     - 431
     - 147
     -
   * - pa at code 8: Pout (dBm)
     - 6.66
     - 6.97
     - 6.79
     -
   * - pa at code 8: peak drain voltage (V)
     - 1.59
     - 1.31
     - 1.83
     - 1.98

Every block works at the three crossings. The latch's offset referred to the drain sits at the
edge of one LSB at ss_cap_low (-22.04 mV), which is listed in ``signoff/pending``. The pa runs are
at the forced code 8 without calibration, so their Pout is no figure of the calibrated stage.
