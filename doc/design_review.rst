Design review
=============

The plan was reviewed before the first circuit by reviewers who had only the specification and the
plan, working cases by hand and with an ideal-switch solution of the network. Their findings R1 to
R12 are below with the fix carried by the design and the run that covers each. A second reading of
the plan gave cases S1 to S3. Findings N1 to N3 came from the first transistor runs. Figures name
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
     - Sizing study (model) over MIM 0.885 to 1.115, on-fraction 0.47 to 0.53 and VD (``make
       study``, ``doc/sizing_study.md``). No point of the study holds ZVS at cap low together with 8 dBm at
       ss_hot. The design point keeps tt. A second trim of the load reactance is left to the next
       review.
     - cal at ss_hot: 4.83 dBm at code 12 (the late latch, R4). cal at ff_cold: code 0, no ZVS.
       The forced-code sweep at ss_hot crosses 0 V between codes 2 and 4, with 5.6 to 5.9 dBm
       there, so the row misses even at the right code. Rows pout, de and func_range are pending.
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
     - aperture bench, project row ``lead``: the latch samples 98.9 ps (tt), 124.6 (ss_hot),
       124.9 (ss_cold) and 72.5 ps (ff_cold) after the start of the gate's rise, so the row is
       pending (``doc/notes/latch_late.rst``, and ``doc/notes/latch_reset.rst`` for the
       first cut's reset at ss_cold). cal at tt ends at code 8, the forced-code sweep's
       ZVS code, but at ss_hot and ss_cold it ends at code 12 against a ZVS code of about 3.
   * - R5
     - Sense errors budgeted in mV rather than LSB.
     - medium
     - Budget in LSB. One LSB moves the drain at turn-on by 22 mV at tt (forced-code sweep), k is
       0.45, so 3 sigma of the latch offset within one LSB needs sigma at most 3.3 mV.
     - latch ``--samples 40`` at tt (CI run): sigma 5.7 mV, under the 8 mV row but over the 3.3 mV
       budget (``doc/notes/latch_pair_k.rst``). cal at ff_cold with the two worst latch seeds
       has not been run.
   * - R6
     - Kickback onto SNS alone gives a systematic offset.
     - medium
     - REF has the same dummy divider and bias resistance as SNS.
     - latch bench, project row ``offset_mean`` (one LSB, 22 mV at the drain): -10.8 mV (tt),
       -10.8 (ss_hot), 18.8 (ss_cold), -13.2 (ff_cold). At the crossing ss with low passives it
       reads -22.0 mV (``doc/crossings.rst``).
   * - R7
     - REF ignores the choke's DC drop.
     - low
     - SNS and REF are both biased from the drain's own level, REF through a 1-k divider.
     - cal at tt ends at code 8, equal to the forced-code sweep's ZVS code.
   * - R8
     - Trial and override codes push the peak drain above 1.98 V.
     - high
     - vpk is the maximum over the whole run (project row ``vpk``).
     - cal vpk_v in the CI run of the first network: 1.80 V (tt), 1.55 (ss_hot), 1.60
       (ss_cold), 1.94 (ff_cold). In the run of commit 85e0fe9 (second network, drawn blocks):
       2.22 V (tt), 1.80 (ss_hot), 1.93 (ss_cold), 2.48 (ff_cold), with every run ending at
       code 0 (T4). The override ranges of the first network (codes 3 to 15 safe at tt) no longer
       apply and are not measured again.
   * - R9
     - A stopped carrier with the switch held on grows the choke current.
     - high
     - EN forces G_PRE high and GATE low, and stops the divider. rst_n asserts asynchronously.
     - stop bench at every corner (carrier held 20 ns at each level behind EN in the datasheet's
       order, and once with EN left high): at most 1.79 V in the datasheet's order, 11.2 V at
       ff_cold with EN left high. Logic reset test with the clock held: ``reset_x = 0``
       (``make logic-bench``).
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
     - cal about 4.5 minutes a corner, gap 4 minutes 56 seconds at tt and 7 minutes for all four
       corners four at a time (wall, 8 cores, with other runs on the machine).
   * - S1
     - Capacitance-only extraction hides the switch straps' resistance.
     - medium
     - Not built yet. pa_sw, pa_bank and pa_drv_out are not drawn.
     - Pending: resistance extraction for rows pout and de once the layout exists.
   * - S2
     - Shutdown with EN falling while the carrier runs can push the drain above 1.98 V.
     - high
     - VD brought to 0.2 V or below before EN falls (datasheet). Note
       ``doc/notes/shutdown_ring.rst``.
     - EN falling at full VD reaches 2.36 V at ff_cold (stop bench ``vpk_en_first_v``). The
       datasheet now brings VD to 0.2 V or below before EN falls, and the stop bench's
       ``vpk_shutdown_v`` (EN falling at four carrier phases in that order) is at most 1.18 V,
       held by the project row ``shutdown_vpk``.
   * - S3
     - The latch offset budget is broken at 8 mV, and calibration runs only with a nominal latch.
     - high
     - Latch sigma target 3.3 mV (k times one LSB over 3). The comparator reaches 5.7 mV.
     - Pending: cal and gap with the latch input pair skewed to +3 and -3 sigma.
   * - N1
     - The gate's rise kicks the drain up through Cgd, so the drain at the switch threshold never
       reaches 0 V (minimum +163 mV at tt).
     - high
     - The turn-on drain voltage and the latch's reference instant are taken at the start of the
       gate's rise, 10 % of VDD.
     - pa forced-code sweep at tt, as in R1. Note ``doc/notes/gate_kick.rst``.
   * - N3
     - At ff_cold no code gives ZVS, and the drain at turn-on falls as the code rises (808 mV at
       code 0, 423 mV at code 15), so every decision reads "C1 too large" and the SAR walks to
       code 0, the worst code (24.5 % against 32.1 % at code 15).
     - high
     - None yet. The sign of the drain alone cannot tell the two sides of the ZVS minimum apart
       when the minimum stays above 0 V. The choice between a wider trim (load reactance) and a
       search that follows the minimum belongs to the next review, with R2.
     - pa at ff_cold, codes 0 and 15 (``--at code=0,15``). Rows de and func_range pending.
   * - N2
     - A bench with ``.meas`` lines and a ``.control`` block ran its transient twice, and the
       second run of d_cosim was dead.
     - medium
     - Measures are taken inside the ``.control`` block.
     - cal at tt runs once and ends at code 8. Note ``doc/notes/meas_rerun.rst``.

Review of the changed plan
--------------------------

The changes made after the first transistor circuit (the latch's reference instant at the start of
the gate's rise, VD brought down before EN falls, the double-tail comparator and the bench
definitions) were reviewed by a reviewer who had only the specification and a description of the
changes. The reviewer used an ideal-switch model of the network and hand calculation. No circuit
was simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - The drain rises about 175 mV while the gate goes from 10 % of VDD to the switch
       threshold, so a +-5 ps aperture can read 2 to 3 LSB wrong at ff_cold, where each code below
       ZVS adds about 45 mV of peak drain voltage.
     - high
     - Open. In the transistor runs the drain is flat before the reference instant (-17 mV 8 ps
       before it at tt, code 8) and rises about 4.5 mV/ps after it, so the error is one-sided. The
       aperture row will be stated in drain millivolts once the aperture bench exists.
     - Pending: aperture bench reporting the drain error in mV at every corner.
   * - P2
     - The design point does not meet 8 dBm at ss_hot (7.2 to 7.4 dBm in the reviewer's model,
       5.6 to 5.9 dBm in the transistors).
     - high
     - Open, as R2. A larger La gives about 0.1 dB (reviewer's model). The study is to be rerun with
       8 dBm at ss_hot as a constraint and the 70 mW limit.
     - Row pout, pending.
   * - P3
     - A SAR started while VD is still ramping decides on offsets alone and can end near code 0.
     - high
     - The datasheet's sequence raises start only once VD has settled. No circuit holds the SAR.
     - Pending: cal with EN first and a slow VD ramp.
   * - P4
     - Any abort at full VD (EN early, the carrier stopping, VDD browning out) still rings the drain
       to 2.4 V, and the shutdown rule depends on the SoC's regulator.
     - medium
     - Open. A damping switch across the choke while EN is low (about 13 ohm) would hold the ring
       near 1.25 V by the reviewer's estimate. Not built.
     - stop bench prints ``vpk_en_first_v`` (2.36 V at ff_cold) for the record. Pending.
   * - P5
     - A reference that does not follow the drain's own DC level reads the supply range as 2.7 LSB.
     - medium
     - Already in the design: SNS and REF are biased from the drain's own filtered level, REF
       through a 1-k divider (R7).
     - cal at tt ends at the forced-code sweep's ZVS code. A VD sweep at a fixed code is not run.
   * - P6
     - The drain efficiency measured at the VD source behind a large bypass reads high while the
       bypass settles.
     - medium
     - None needed: the bench's bypass is 1 nF behind 0.1 ohm (0.15 ns with its ESR), far shorter
       than the time from the last code change to the window.
     - cal: the window starts 33 ns after done.
   * - P7
     - A decision in the first ten carrier cycles after a code change can read a transient.
     - low
     - Already in the design: the SAR waits 2 CLK_CAL cycles (32 carrier cycles) before its three
       decisions, and the Pout window starts 33 ns after the last code change.
     - cal at tt: code 8, as the forced-code sweep.

Review of the first circuit and of the plan's second version
-------------------------------------------------------------

The landed first circuit was read with its netlists, benches, logic, flow and faults, and its
benches were rerun at single corners (findings T1 to T13). The plan's second version was then
reviewed by hand with the ideal class-E equations (U1 to U5). The runs named below are ``signoff
sim`` runs on the second network unless stated, and "run 85e0fe9" is the whole ``.ci/run`` on a
clean clone of that commit, with pa_sw, pa_bank and pa_drv_out from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - T1
     - The output network passes 44.6 % of the drain's power to 50 ohm.
     - high
     - Trap at node a with Lt 0.2 nH, its f0 reactance absorbed into La.
     - Study loss shares at tt (model, ``make study``): load 46 %, L2 18, Lb 18, switch 11, La 4,
       choke 2, Lt 1, Cm trim 1. cal at tt in run 85e0fe9: 8.73 dBm, 30.4 % at code 0; pa at tt
       near the ZVS code, 9.05 dBm and 38.5 % (extracted).
   * - T2
     - No C1 gives ZVS at cap low.
     - high
     - pa_ltrim, 2 bits of 0.47 pF sections on Cm, set by a first calibration pass.
     - pa at ff_cold (cap low, schematic core): trim 2 crosses 0 V between codes 3 and 8 where
       trim 1 never does. cal at ff_cold and ss_hot: code 0 (T4), rows open.
   * - T3
     - The sizing study could not see the corners.
     - high
     - Off-interval hump check; the 36 cases (4 switch corners, MIM 0.885, 1 and 1.115,
       on-fraction -0.03, 0 and +0.03); Ron ratios from the kit's DC runs.
     - ``tests/test_study.py``: the failing case passes the hump check at 3.069 pF, and the corner
       set is complete and unique.
   * - T4
     - The latch samples in the on-state.
     - high
     - Track-and-hold on SNS and REF whose switches' gate is a replica of xi5 and pa_drv_out,
       driven from pa_drv's TAP (its node n4) and inverted by one strong stage; one sample a
       CLK_CAL period, kept by cutting that gate's pull-up; then a PMOS-input StrongARM fired
       from the lock edge plus three inverters (``doc/notes/latch_replica_tap.rst``,
       ``doc/notes/latch_arm_flop.rst``, ``doc/notes/latch_hold_cap.rst``,
       ``doc/notes/latch_servo_trip.rst``, ``doc/notes/latch_sample_gate.rst``).
     - aperture, schematic latch, drain starting at its supply (run ``build/latch_runs/ap8``):
       +2.5, -1.0, +0.7 and -3.4 ps at tt, ss_hot, ss_cold and ff_cold (row lead met; the same in
       the CI run of commit 06cd462). cal, extracted core (run ``build/latch_runs/cal2`` and the CI
       run of commit 06cd462): code 5 trim 1 at tt (9.07 dBm), code 2
       trim 0 at ss_hot (7.61), code 0 trim 3 at ss_cold (7.34), code 12 trim 3 at ff_cold
       (10.44); pout, de, vpk and func_range pending.
   * - T5
     - The sense bias is not settled at the first votes.
     - high
     - Not built (fast-settle switch or longer wait).
     - Pending ``sense_settling``.
   * - T6
     - The sign reads the wrong side of the valley.
     - high
     - The trim sets X/R for ZVS inside the bank.
     - Study: the turn-on voltage is not monotonic over the whole bank at 14 of 36 cases (model).
       pa at tt, trim 1 (extracted): -36 mV at code 0, -23 at 3, +58 at 8, +153 at 12. Row for
       codes 0, 8 and 15 at every corner not built (pending ``cal_zvs_record``).
   * - T7
     - The latch rows use an ideal clock and a flat drain.
     - medium
     - The latch bench runs the real clock path (pa_drv, pa_drv_out, pa_sw, the divider) and a
       class-E drain whose mean stays at VD, and finds the trip with a servo over 48 decisions.
     - latch, schematic latch, CI run of commit 06cd462: offset_mean -5.0, +4.0, +2.1 and -6.7 mV
       at tt, ss_hot, ss_cold and ff_cold, sigma 5.24 mV over 40 samples at tt (both rows met). With the latch this
       replaced, the CI run of commit aab03e3 gave 10.94 mV and -52.1 to +1.7 mV
       (``doc/notes/latch_servo_trip.rst``).
   * - T8
     - The switch gate exceeds 1.98 V at ff_cold.
     - medium
     - Not mended; the gate-peak row is not built.
     - Not run on the second network.
   * - T9
     - The logic bench missed timing slips.
     - high
     - Drain model with 1.5 periods of bank settling, DEC held while lat_en is low, unsettled bias
       for 6 decisions, done checked at its exact edge.
     - ``tests/test_logic_slips.py``: the wait cut to 1, votes unsettled, votes a cycle early,
       lat_en dropped early and the reset synchroniser removed each fail the bench (927 to 1779
       fails, 1 for the synchroniser); the product bench gives 0.
   * - T10
     - DEC entered through one flop described as synchronous.
     - medium
     - DEC taken on the falling edge of CLK_CAL and retimed on the rising edge; SDC as it is
       (``doc/notes/dec_half_period.rst``). The latch now sets DEC once a CLK_CAL period from a
       hold armed on the rising edge; its decision time at ss_cold is not yet measured
       (pending ``dec_synchroniser``).
     - ``make flow``: 1.52 ns setup, 0.165 ns hold slack, 0 route violations (run 85e0fe9).
   * - T11
     - The flow's slow corner lies outside the range.
     - medium
     - Not yet in the flow; ss_n40C_1v60 timed by hand on the routed layout.
     - OpenSTA at ss_n40C_1v60: 1.468 ns setup, 0.341 ns hold. Pending ``flow_corners``.
   * - T12
     - No fault is shown to move the model.
     - low
     - Not done. With the switch drawn, the mult slip is now caught by LVS in ``signoff/pa_sw.toml``.
     - ``signoff run signoff/pa_sw.toml``: fault switch_mult caught.
   * - T13
     - ``make sim`` failed on a fresh clone.
     - medium
     - ``make sim`` and ``make test`` build ``.venv`` first; the README gives the set-up.
     - Fresh clone: ``make -n sim`` lists the environment's build first.
   * - U1
     - A comparator fired from CLK_CAL misses the hold.
     - high
     - One hold per CLK_CAL period fired from the hold edge; pa_cal samples on the opposite edge.
       Both sides are built: REQ = CLK_CAL and LAT_EN arms the hold through a flop clocked from
       TAP, and the StrongARM fires from the lock edge, never from a divider edge.
     - Logic bench; cal at the four corners with the built latch, extracted core (run
       ``build/latch_runs/cal2``: done at 327 to 328 ns at every corner).
       The decision time for a 1 mV input at ss_cold is not yet measured (pending
       ``dec_synchroniser``).
   * - U2
     - The trim pass cannot tell which side X/R is on.
     - high
     - The built rule (smallest trim with the drain negative at code 3) is run by the study at all
       36 cases of the design point; no monotonic observable is built.
     - Study (model): the ZVS code lies off the bank at 1 case and the worst Pout is 8.40 dBm.
       Pending ``trim_rule``.
   * - U3
     - Trial and override codes exceed 1.98 V.
     - high
     - Open.
     - pa at ff_cold (schematic core): 2.27 V at the probe trial (code 3, trim 2), 2.02 V at the ZVS
       code. Study: 2.08 V (model). Row vpk pending.
   * - U4
     - Trim switches at RF voltages.
     - high
     - Each section's switch sits on node a (about +-0.3 V) behind a MIM to the 50 ohm node, and
       the floating plate is biased at mid-rail through 200 kohm.
     - The terminal extremes are not printed yet (pending ``trim_switch_extremes``).
   * - U5
     - Typical supply power can exceed 70 mW.
     - medium
     - Switch kept at 1.5 mm.
     - cal ptot at tt: 62.8 mW (run 85e0fe9); drive pdrv 40.6 mW at tt, over its 35 mW row
       (pending).
