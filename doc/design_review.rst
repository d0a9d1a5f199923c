Design review
=============

The plan was reviewed before the first circuit by reviewers who had only the specification and the
plan, working cases by hand and with an ideal-switch solution of the network. Their findings R1 to
R12 are below with the fix carried by the design and the run that covers each. A second reading of
the plan gave cases S1 to S3. Findings N1 and N2 came from the first transistor runs. Figures name
their run. Runs are ``signoff sim signoff/classe_pa.toml BENCH`` on the schematic unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 40

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - Infinite-QL forms centre the bank far from the real ZVS C1.
     - high
     - Sizing with Sokal's finite-QL, finite-choke forms, then the network solver. The fixed part of
       C1 in pa_bank puts code 8 on the typical ZVS C1.
     - ``tests/test_sizing.py``: at QL 2.5 Sokal's sizing turns on within 5 mV of 0 V in the
       solver, and the published forms miss by more than 100 mV. Forced-code sweep ``pa --corner
       tt --at code=6,7,8,9,10``: the drain at turn-on is -7 mV at code 8 and +15 mV at code 9,
       so the ZVS code is 8. Project row ``zvs_code``.
   * - R2
     - MIM spread of C2 and Cm moves X/R past what a C1 trim can follow.
     - high
     - Sizing study over MIM 0.885 to 1.115, on-fraction 0.47 to 0.53 and VD (``make study``,
       ``doc/sizing_study.md``). No point of the study holds ZVS at cap low together with 8 dBm at
       ss_hot. The design point keeps tt. A second trim of the load reactance is left to the next
       review.
     - cal at ss_hot: 6.18 dBm, code 0. cal at ff_cold: code 0, no ZVS. The forced-code sweep at
       ss_hot crosses 0 V between codes 2 and 4, with 5.6 to 5.9 dBm there. Rows pout, de and
       func_range are pending.
   * - R3
     - Gate duty taken at mid-rail is not the switch's on-fraction.
     - medium
     - On-fraction defined at the switch's own threshold (1 mA at 50 mV drain, 0.65 to 0.74 V
       over the corners), centred by the driver's P/N ratios. The study covers 0.47 to 0.53.
     - drive bench at every corner: 0.484 (tt), 0.497 (ss_hot), 0.523 (ss_cold), 0.504
       (ff_cold). pa prints ``on_fraction`` (0.494 at tt, code 8). Project row ``on_fraction``.
   * - R4
     - The latch samples ahead of the switch's turn-on and settles low.
     - high
     - Latch clocked from G_PRE through a replica of pa_drv_out's stage behind the LAT_EN gate.
       The reference instant is the start of the gate's rise (N1).
     - aperture bench, project row ``lead_ps``. Result: see the aperture row of the results in
       the README. cal at tt ends at code 8, the forced-code sweep's ZVS code.
   * - R5
     - Sense errors budgeted in mV rather than LSB.
     - medium
     - Budget in LSB. One LSB moves the drain at turn-on by 22 mV at tt (forced-code sweep), k is
       0.45, so 3 sigma of the latch offset within one LSB needs sigma at most 3.3 mV.
     - latch ``--samples 40``: sigma 5.24 mV on the first-cut latch, under the 8 mV row but over
       the 3.3 mV budget. cal at ff_cold with the two worst latch seeds has not been run.
   * - R6
     - Kickback onto SNS alone gives a systematic offset.
     - medium
     - REF has the same dummy divider and bias resistance as SNS.
     - latch bench, project row ``offset_mean`` (one LSB, 22 mV at the drain): first-cut latch
       15 mV (tt), 24 mV (ss_hot), 83 mV (ss_cold), 16 mV (ff_cold).
   * - R7
     - REF ignores the choke's DC drop.
     - low
     - SNS and REF are both biased from the drain's own level, REF through a 1-k divider.
     - cal at tt ends at code 8, equal to the forced-code sweep's ZVS code.
   * - R8
     - Trial and override codes push the peak drain above 1.98 V.
     - high
     - vpk is the maximum over the whole run (project row ``vpk``).
     - cal vpk_v: 1.795 V (tt), 1.861 V (ss_hot), 1.937 V (ss_cold), 1.940 V (ff_cold). The
       forced code 0 at tt reads 2.10 V, so the safe override range is codes 3 to 15 at tt. pa
       at override codes 0 and 15 at ff_cold has not been run.
   * - R9
     - A stopped carrier with the switch held on grows the choke current.
     - high
     - EN forces G_PRE high and GATE low, and stops the divider. rst_n asserts asynchronously.
     - stop bench at ff_cold (carrier held 20 ns at each level with EN low, and once with EN
       left high). Logic reset test with the clock held: ``reset_x = 0`` (``make logic-bench``).
   * - R10
     - Driver power exceeds its budget.
     - medium
     - Driver sized for 50 ps edges, 35 mW at tt.
     - drive bench pdrv_mw: 34.2 (tt), 42.3 (ff_cold). cal ptot_mw at tt: 54.3 mW.
   * - R11
     - The published stage cannot meet -30 dBc of H2.
     - medium
     - Series Lt-Ct trap at 2f0 across the load, Lt 0.4 nH, its f0 reactance absorbed into Lb.
     - cal h2_dbc at tt: -30.8 dBc. The study gives -32.1 dBc with the trap and -16.6 dBc without
       it at the same point (model). A transistor run without the trap has not been made.
   * - R12
     - CPU time of the longest runs.
     - low
     - Benches save only measured nodes and take their measures in one pass (N2).
     - cal at tt about 4.5 minutes, gap at tt 4 minutes 56 seconds (wall, with other runs on the
       machine).
   * - S1
     - Capacitance-only extraction hides the switch straps' resistance.
     - medium
     - Not built yet. pa_sw, pa_bank and pa_drv_out are not drawn.
     - Pending: resistance extraction for rows pout and de once the layout exists.
   * - S2
     - Shutdown with EN falling while the carrier runs can push the drain above 1.98 V.
     - high
     - See the stop bench.
     - stop bench ``vpk_shutdown_v`` with EN falling at several carrier phases, at ff_cold.
   * - S3
     - The latch offset budget is broken at 8 mV, and calibration runs only with a nominal latch.
     - high
     - Latch sigma target 3.3 mV (k times one LSB over 3).
     - Pending: cal and gap with the latch input pair skewed to +3 and -3 sigma.
   * - N1
     - The gate's rise kicks the drain up through Cgd, so the drain at the switch threshold never
       reaches 0 V (minimum +163 mV at tt).
     - high
     - The turn-on drain voltage and the latch's reference instant are taken at the start of the
       gate's rise, 10 % of VDD.
     - pa forced-code sweep at tt, as in R1. Note ``doc/notes/gate_kick.rst``.
   * - N2
     - A bench with ``.meas`` lines and a ``.control`` block ran its transient twice, and the
       second run of d_cosim was dead.
     - medium
     - Measures are taken inside the ``.control`` block.
     - cal at tt runs once and ends at code 8. Note ``doc/notes/meas_rerun.rst``.
