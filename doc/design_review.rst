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
     - stop bench at every corner, code 8, trim 1 only (carrier held 20 ns at each level behind
       EN in the datasheet's order, and once with EN left high): at most 1.79 V in the datasheet's
       order, 11.2 V at ff_cold with EN left high. Logic reset test with the clock held: ``reset_x = 0``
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
     - CI run of commit f03e482 (extracted switch, bank and last driver stage): the calibration,
       shared by the cal and gap benches, 12 to 51 minutes a corner with the machine full; the
       whole CI 81 minutes on 8 cores (README results).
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
       ``vpk_shutdown_v`` (EN falling at four carrier phases in that order, code 8, trim 1) is at
       most 1.18 V,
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
     - Built later as V6: the mean and level nodes, SNS and REF are precharged for 15 to 20 ns
       from EN's rise.
     - See V6.
   * - T6
     - The sign reads the wrong side of the valley.
     - high
     - The trim sets X/R for ZVS inside the bank.
     - Study: the turn-on voltage is not monotonic over the whole bank at 14 of 36 cases (model).
       pa at tt, trim 1 (extracted): -36 mV at code 0, -23 at 3, +58 at 8, +153 at 12. Row for
       codes 0, 8 and 15 at every corner not built. The map at every corner, trim and code
       (``doc/code_map.md``, commit 5da9591, extracted) puts the crossing at the start of the
       gate's rise within one code of the calibrated code at tt, ss_hot and ff_cold, not at
       ss_cold (pending ``cal_zvs_record``).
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
       hold armed on the rising edge; its decision time is measured by the latch bench (V7).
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
       The decision time is measured by the latch bench (V7).
   * - U2
     - The trim pass cannot tell which side X/R is on.
     - high
     - The built rule is the lowest trim at which a full C1 SAR finds its crossing (pa_cal), and
       the study runs the same rule at all 36 cases of the design point; no monotonic observable
       is built.
     - Study (model, ``make study`` on commit 901bbce): code 0 at 1 case (ss_hot, MIM 0.885,
       on-fraction 0.47), the bank off the rising branch at a tried trim at 16 cases, worst Pout
       8.40 dBm. ``tests/test_study.py`` runs the rule on tables with unequal crossings at trims 1
       and 2 in both orders and rejects a falling crossing at a tried trim. Pending
       ``trim_rule``.
   * - U3
     - Trial and override codes exceed 1.98 V.
     - high
     - Open.
     - pa at ff_cold (schematic core): 2.27 V at the probe trial (code 3, trim 2), 2.02 V at the ZVS
       code. Study: 2.18 V over every trial of the rule (model, commit 901bbce). Row vpk pending.
   * - U4
     - Trim switches at RF voltages.
     - high
     - Each section's switch sits on node a behind a MIM to the 50 ohm node, and the floating
       plate is biased at mid-rail through 200 kohm. Not fixed: the off switch clamps its plate.
     - The pa bench prints each switch's terminal extremes at every corner. Run u4 (commit
       8876956 with klu, extracted, code 8, trim 1): off plates -0.670 to +1.110 V at tt, -0.561 to
       +0.841 V at ss_hot, -0.613 to +0.889 V at ss_cold and -0.742 to +1.175 V at ff_cold,
       node a -0.419 to +0.456 V at ff_cold. Pending ``trim_switch_off``.
   * - U5
     - Typical supply power can exceed 70 mW.
     - medium
     - Switch kept at 1.5 mm.
     - cal ptot at tt: 62.8 mW (run 85e0fe9); drive pdrv 40.6 mW at tt, over its 35 mW row
       (pending).

Review of the drawn core and of the plan's third version
--------------------------------------------------------

The core with the drawn switch, bank and last driver stage was measured by forced-code maps over
every trim and code at the four corners, by whole calibrations read as waveforms and by the drawn
blocks' own configurations (findings V1 to V12). The plan's third version was then given, with the
specification, to one reviewer who worked by hand from the measured maps (W1 to W5). The code
map named below is the one of commit e5149e1: one ``signoff sim`` run of the pa bench on the
extracted core at every trim and every third code, before the trim step of commit 98bccfe; its
successor at every code, run on commit 5da9591, is now ``doc/code_map.md`` (``make code-map``).
"cal4" is one run of the cal bench at the
four corners on commit dd77966 (ff_cold in a second run of the same commit), and "cal3" one run
at tt on commit 9a2ef56 with the cal bench's step of dd77966, before the sense precharge. Both
have the extracted switch, bank and last driver stage and the other blocks from their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - V1
     - The drain is read about 40 ps before the switch conducts.
     - high
     - The pa bench finds the switch's own threshold at each corner from a DC run of the drawn
       switch (0.651 V at tt) and reads the drain there (``v_on_mv``, with its slope), and also at
       the start of the gate's rise (``v_start_mv``). At the threshold the drain has no zero
       crossing at tt and ff_cold, because the gate's edge couples into the drain before the
       channel forms (``doc/notes/turn_on_no_crossing.rst``). The replica, the aperture row and
       the latch bench therefore keep the start of the gate's rise.
     - Code map: at the threshold +252 mV at tt, code 8, trim 1; smallest values +26 mV at tt
       and +81 mV at ff_cold. Row ``zvs_code`` unmet and pending; the move of the hold instant is
       pending (``sign_instant``).
   * - V2
     - The track-and-hold's error grows with the drain's slope.
     - high
     - Not fixed. A separate pull-up took SMP to 1.77 V at tt and 1.58 V at ss_cold with the hold
       instant within 5 ps, but moved the drain-referred trip to -24.4 mV at tt and left it
       unsettled at ss_cold, so it was not taken (design note: sampling switches barely on at
       ss_cold). Low-threshold hold switches, SMP held at VDD between holds and five sizings of a
       stronger SMP pull-up were not taken either: each moved the aperture row lead outside
       5 ps at some corner, or left an unequal kick at SMP's fall, and code 1 at ss_cold, trim 0
       still read positive (runs lvt_*, smp2_*, w16_*, tap_*, c3_* and v_* of the pa bench with
       the latch read and of the latch and aperture benches, schematic latch, working copies not
       kept; design note: a correct sign made the calibration worse at ss_cold).
     - A draft latch bench with the drain falling about 9 mV/ps through turn-on, present latch:
       trip at -78.5 mV at tt and -60.2 mV at ss_cold (one sample each, schematic, not kept).
       The hold reads SNS about 10 ps early on a falling drain. The latch bench now has drains
       falling at 10 and 25 mV/ps through turn-on over about 20 ps, undershoot after it (row
       ``offset_slope``, run lslope on commit c48c37f with the sloped drain, schematic, nominal
       sample): trip -21.6 and -45.1 mV at tt, +31.8 and +72.7 at ss_hot, +4.2 and +13.7 at
       ss_cold, +28.3 and +96.8 at ff_cold; unmet. On the real core at ss_cold the held SNS stays
       45 to 100 mV above its value at the gate's start (run sg), which that bench's ideal drain
       does not show. Pending ``offset_slope``, ``latch_slope`` and ``sign_error_codes``.
   * - V3
     - The trim rule picks the worst trim at ss_cold.
     - high
     - The trim is the lowest at which a full C1 SAR finds its crossing in the bank (a negative and
       a positive trial and a final code in 1 to 14): trim 0 first, then 2, then 1 or 3, keeping
       each SAR's result and falling back to the last valid one.
     - Logic bench over 35,420 crossing tables: 0 fails, 38 to 98 CLK_CAL periods (commit
       98bccfe). cal4: trim 0, code 1 at ss_hot (the code map's
       crossing is near code 2); trim 3, code 0 at ss_cold, where by the trim table the SARs at
       trims 0 and 2 ended at code 0 although the map puts trim 0's crossing near code 1.5 (the
       hold's error on a falling drain, V2); run cal3 (before the precharge) at tt: trim 1,
       code 5 (crossing near code 4); cal4 at ff_cold: trim 3, code 12 (crossing
       near code 13). The study's proof of the rule is not done (pending
       ``trim_rule``).
   * - V4
     - The turn-on voltage is U-shaped in C1 inside the bank.
     - high
     - Not fixed. The bank's fixed part and LSB are unchanged.
     - Code map, read at the start of the gate's rise: rising over codes 0 to 15 at tt trim 1,
       ss_cold trim 0 and ss_hot trim 0; at ff_cold trim 2 it stays within -1 to +25 mV over
       codes 0 to 6 and trim 3 has its valley near code 3 (-202 mV, steady peak 2.31 V). At every
       code (map of commit 5da9591, after the trim step of commit 98bccfe): rising at every trim at
       tt, ss_hot and ss_cold; at ff_cold trims 1 to 3 fall over codes 0 to 2 (trim 3: -190 to
       -200 mV, steady peak 2.35 V at code 2) and trim 2's valley is +1 mV at code 2. Pending
       ``bank_placement``.
   * - V5
     - The hand-over from the trim pass to the SAR passes through code 0.
     - high
     - The code moves before the trim, on its own cycle; a code step sets its new bit a cycle
       before it clears the old one; a two-bit trim step passes through the smaller Cm; one
       buf_16 for every two bank units and every trim section
       (``doc/notes/bank_bit_buffers.rst``).
     - Logic bench monitors (set and clear on one edge, code below both ends, trim and code on one
       edge, both trim bits flipped): 0 fails; the planted slips clear_before_set and
       trim_code_together fail it. Row ``bit_switch``: 397 ps at ss_cold (CI run of commit
       2df07a3, extracted bank).
       cal4 peak: 1.62 V at ss_hot, 1.982 V at ss_cold; run cal3 at tt:
       1.81 V; cal4 at ff_cold: 2.175 V, where the steady peak at the final code is
       1.90 V.
   * - V6
     - The sense bias is still settling at the trim votes.
     - high
     - From EN's rise a pulse of 15 ns (20 ns at ss_cold) switches the mean node to VD, the level
       node and REF to 11/20 of VD from a divider that draws current only during the pulse, and
       SNS to VD plus 0.466 of the drain's swing, so that its switch carries little carrier
       current. The divider's bottom capacitor and its dummy go from 7.45 to 7.44 um to give back
       the switch's capacitance (``doc/notes/sense_start.rst``).
     - New sense bench (code 8, trim 1, the bias read at each turn-on the latch holds): within
       5 mV after 21.3 ns at tt, 16.0 at ss_cold, 8.6 at ss_hot and 14.6 at ff_cold, against
       never within its 130 ns before the change; row ``sense_settle`` (at most 52 ns, the SAR's
       wait), schematic sense. Latch at tt, one sample, schematic: offset_mean -5.09 mV against
       -4.96 before. CI run of commit 2df07a3: the same settling figures.
   * - V7
     - DEC settles after pa_cal samples it at ss_cold.
     - high
     - pa_cal takes DEC on CLK_CAL's rising edge after the hold, and the latch keeps DEC until its
       next hold; the ctrl bench's latch model gives DEC 2.4 ns after CLK_CAL's fall; the SDC's
       input delay on DEC is 2.8 ns.
     - ctrl bench at tt ends at trim 1, code 5 against its emulated crossing (commit 98bccfe);
       flow bench: 1.266 ns setup and 0.132 ns hold slack, 0 route violations (commit 9a2ef56).
       Latch bench, schematic latch, nominal sample (runs lt_tt, lt_ss_hot, lt_ss_cold and
       lt_ff_cold on the working tree of commit 5da9591 with the bench's decision prints): from
       the lock to the output inverter that sets DEC, 2.4 ns for about 1 mV at the latch's input
       at ss_cold and 3.50 ns at its slowest, for 0.015 mV; the CLK_CAL rise comes 5.67 ns after
       the lock, so the least slack is 2.17 ns at ss_cold, 4.78 at tt, 4.35 at ss_hot and 4.95 at
       ff_cold. Project row ``dec_slack``: at least 0.5 ns.
   * - V8
     - No trim and code reaches 8 dBm at ss_hot.
     - high
     - Left to the re-size of the output stage and the gate wiring.
     - Code map: best 7.60 dBm at trim 0, code 3. Row ``pout`` pending.
   * - V9
     - The gate's wiring and resistance are missing from the budgets.
     - high
     - Left to the gate wiring cut and redraw.
     - Drive bench, extracted (CI run of commit 2df07a3): 58.6 ps edge and 40.1 mW at tt, 50.1 mW
       at ff_cold. Rows ``gate_edge``, ``driver_power`` and ``driver_power_max`` pending.
   * - V10
     - The gate leaves -0.1 to 1.98 V.
     - medium
     - The pa bench prints the gate's extremes, held by the project rows ``gate_peak`` and
       ``gate_min``. The damping belongs to the gate wiring cut.
     - Code map: 2.026 V at ff_cold, -0.188 V at ss_cold (trim 1, code 0). Both rows pending.
   * - V11
     - The layout fault names the weaker check.
     - medium
     - The bank's spine-swap fault names ``lvs``.
     - ``signoff run signoff/pa_bank.toml`` in the CI run of commit 2df07a3: faults 2 of 2
       caught, the spine swap by LVS.
   * - V12
     - CI grows past its aim.
     - medium
     - The bank is simulated from its own extraction with its fingers summed per unit, and the bit
       drivers as pa_buf16, the kit's buf_16 with its fingers merged. The cal and gap benches
       share one calibration run a corner, and the model and gap benches their pa runs at a word;
       the pa deck finds its threshold from 59 DC points; 5 ps steps where a figure allows it
       (design note: the CI ran past its two hours).
     - The whole CI: 81 minutes on 8 cores in the CI run of commit f03e482, against more than
       3 hours for commit 5b5f42a; over the 30-minute aim (pending ``ci_time``).
   * - W1
     - The error budget is in LSB of C1 but the drain's slope makes it several codes.
     - high
     - Not stated by the study. By hand from the code map and the latch's 3 sigma offset (15.7 mV
       at SNS, 35 mV at the drain), the read moves the crossing by about 2.7 codes at tt
       (13 mV a code at trim 1), 0.7 at ss_cold, 1.6 at ss_hot and 1.2 at ff_cold trim 3,
       before any hold-instant error.
     - Measured on the core (run sg: pa bench with the latch enabled at forced codes, extracted,
       schematic latch, commit d55cdd2 with that option): the latch's crossing is one code above
       the drain's at tt, one below at ss_hot and ff_cold, and at least two below at ss_cold,
       where the held SNS stays 45 to 62 mV above its value at the gate's start at trim 0 and
       about 100 mV at trim 3, because SMP reaches only 1.15 V. Pending ``sign_error_codes``.
   * - W2
     - A trim step can be wider than the bank, and a one-sided validity test keeps a saturated
       trim.
     - high
     - Valid means a negative and a positive trial and a final code in 1 to 14 (built). The
       overlap of adjacent trims is not built.
     - Code map at ff_cold: no crossing at trims 0 and 1, a step of trim 2 to 3 moves the
       crossing from about code 3 to about 13. Pending ``bank_placement``.
   * - W3
     - Reading at the true turn-on costs the ss corners power.
     - high
     - The reading stays at the start of the gate's rise (V1); the re-size belongs to the next
       stage of work.
     - Row ``pout`` pending at ss_cold and ss_hot with cal4's figures.
   * - W4
     - "A full period after the hold" lands on the next decision.
     - high
     - DEC is taken on the rising edge after its hold (V7).
     - Logic bench with DEC valid up to 5.5 ns after the hold: 0 fails (commit 98bccfe).
   * - W5
     - The new calibration outgrows the benches.
     - medium
     - The rule takes at most 100 CLK_CAL periods; the cal bench stops 40 ns after DONE.
     - Logic bench: 38 to 98 periods. cal4: done at 269 ns at ss_hot (one SAR) and 624 ns
       at ss_cold (three SARs). CI run of commit f03e482: the calibration 12 minutes at ss_hot,
       28 at ss_cold, 42 at tt and 51 at ff_cold, against the cal bench's 120-minute time-out; the
       whole CI 81 minutes.

Review of the changed plan, third version as built
--------------------------------------------------

The plan as changed by the findings above was given, with the specification only, to one fresh
reviewer. The review was a hand analysis of the code map and the plan; nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - X1
     - ss_hot stays at 7.6 dBm, under 8 dBm, at every trim and code.
     - high
     - Left to the re-size with a model fitted to the transistors.
     - Row ``pout`` pending at ss_hot.
   * - X2
     - At some corners no trim has its crossing inside the bank.
     - high
     - Not fixed; the calibration falls back to the last valid trim.
     - Code map: tt trim 0 and ff_cold trims 0 and 1 have no crossing. Pending
       ``bank_placement``.
   * - X3
     - The bank is misplaced: at the fast corner the crossings lie at or below code 0 at the low
       trims. Cutting the fixed C1 would put the crossing near codes 4 to 11 at trim 0.
     - high
     - Not fixed; the fixed part and the LSB are chosen by the study that is still open.
     - Pending ``bank_placement``.
   * - X4
     - At ff_cold the rule walks into trims whose trials exceed 1.98 V.
     - high
     - Not fixed. The review proposed a fallback to trim 0 when the low trims fail; it is not
       built.
     - cal4 peak at ff_cold: 2.175 V. Row ``vpk`` pending.
   * - X5
     - Trim hand-overs with a failed code, and a trim step that flips both bits.
     - high
     - The code moves first, and a two-bit trim step clears a bit first so that it passes through
       the smaller Cm.
     - Logic bench monitors: 0 fails; the planted slip trim_code_together fails it.
   * - X6
     - The drain's slope at the start of the gate's rise is small against the latch's offset and
       hold skew.
     - medium
     - Not fixed (W1).
     - 13 mV a code at tt trim 1 (code map); pending ``sign_error_codes``.
   * - X7
     - The gate's peak has no margin to 1.98 V.
     - medium
     - Left to the gate wiring cut (88 fF of GATE-DRAIN wiring).
     - Row ``gate_peak`` pending, 2.026 V at ff_cold.
