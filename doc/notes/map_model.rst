The model against the forced-code map of the extracted core
===========================================================

Setup
   The map model bench (``make map-model``) solves the Python model at every trim and code of one
   corner. The drain node's capacitance and loss at each of the 16 codes come from an AC run of
   the extracted switch held off, the extracted bank and the sense divider. The switch's
   conductance and gate-drain transcapacitance over gate bias come from the same deck, at 10 mV
   on the drain. For each trim, one pa run at code 8 (extracted switch, bank and last driver
   stage) gives the gate waveform and the on-fraction. The load trim is an AC run of pa_ltrim at
   each trim code, taken as a two-port.

   The network solver takes Cm only as a series capacitance and resistance, so the two-port is
   converted at 2.44 GHz. Each port's shunt susceptance is taken out of La (node a) and Lb
   (node b). The series Cm and ESR are then chosen so that node a sees the two-port's own input
   admittance with the network's node-b load behind it, and the shunt conductances end up in the
   ESR. Checked against an AC run of pa_out and pa_ltrim from the drain, the converted network
   gives the drain impedance and the load power per drain volt squared within 0.025 dB at every
   trim at ss_cold and ff_cold. The ideal ``series_cm`` sections are off by -0.32 to +0.12 dB
   in the same check.

Symptom
   Run map_model of commit 32c7892, model against the code map of commit 5da9591 (the extracted
   core's transistor runs). The pa run at code 8 repeats the map's Pout and v_start at every
   corner and trim, so the map still holds on this commit. The model's Pout is above the map's
   at almost every case.

   ======== ========================== ====================== ======================
   corner   Pout error, trims 0 to 3   crossing, model        crossing, map
   ======== ========================== ====================== ======================
   tt       +0.78, +0.64, +0.51, +0.39 below, 3, 9, 11        below, 5, 10, 13
   ss_cold  +0.29, +0.20, +0.17, +0.19 below, 1, 1, 1         2, 3, 3, 4
   ss_hot   +0.68, +0.49, +0.35, +0.26 2, 4, 4, 5             3, 5, 6, 6
   ff_cold  +0.56, +0.46, +0.37, +0.30 below, below, below, 12 below, below, below, 14
   ======== ========================== ====================== ======================

   The Pout error is the worst over the 16 codes in dB. It grows toward trim 0 and, at tt and
   ss_hot, toward code 0, where the drain is highest at turn-on. Pout misses 0.5 dB at tt trims 0 to 2, ss_hot trim 0
   and ff_cold trim 0. At ss_cold every Pout is within 0.29 dB, but the model's v_start is 120 to
   200 mV above the map's at the low codes, so its crossing lies two or three codes low. At tt,
   ss_hot and ff_cold the crossing is one or two codes low.

Cause
   The switch enters the model as a conductance linear in the drain voltage, tabulated at 10 mV.
   Its edges do not fall near 0 V. On the turn-off edge at ss_cold (trim 1, code 8) the drain
   of the pa run rises through 0.15 to 0.7 V while GATE falls from 0.97 to 0.66 V, still near
   or above the switch's threshold (0.72 V). There the channel pinches off, and DC runs of the
   extracted switch at the run's own gate and drain voltages carry far less current than the
   table predicts.

   ========== ========== ============ =========================
   gate (V)   drain (mV) table (mA)   extracted switch (mA)
   ========== ========== ============ =========================
   0.970      151        82.3         49.6
   0.887      245        77.5         25.2
   0.809      388        48.9         8.5
   0.735      548        21.5         2.1
   ========== ========== ============ =========================

   The model's switch draws about 1.1 pC more over that edge, so its drain rises about 8 ps late.
   The whole off-state swing lags, and the drain at the start of the next gate rise is high.
   This was checked in a working copy (not kept) by replacing the table, step by step, with the
   extracted switch's DC current at the run's own gate and drain voltages. At ss_cold, trim 1,
   code 8, v_start falls from 464 to 371 mV (the run gives 336 mV), and the rms drain error over
   the period falls from 72 to 21 mV. At tt, trim 0, code 8 the model's Pout falls from 9.61 to
   9.13 dBm, which is the run's value. At ff_cold, trim 0, code 8 it falls from 10.70 to
   10.39 dBm (the run gives 10.16). The table's gate-drain transcapacitance, also taken in
   triode, adds 14 mV more on v_start at ss_cold. The drain node's capacitance is taken at VD,
   but it falls with the drain voltage (3.50 pF at 0 V, 3.34 pF at 0.475 V and 3.17 pF at
   1.5 V at ss_cold, code 8), which is worth about half a code.

   At ff_cold a second cause is the load trim. The trim bits come through kit buffers, and the
   gates of the off sections move with node a through the buffers' output resistance (-0.22 to
   +0.19 V at trim 0). Node a reaches -0.49 V, so the off switches conduct on its negative
   peaks. Driven by the pa run's own drain voltage, pa_out and pa_ltrim with buffered bits give
   the run's output within 0.005 dB. With ideal bit levels they give 0.23 dB more, and the AC
   two-port gives 0.30 dB more. At tt, ss_hot and ss_cold the buffered and ideal bits agree
   within 0.005 dB. With the switch's 0.31 dB, this accounts for the 0.54 dB at ff_cold,
   trim 0, code 8. An AC run of the two-port with buffered bits gives the same Cm as with ideal
   bits, because the conduction is a large-signal effect.

   The crossing miss at ff_cold, trim 3 is not explained. There v_start rises only 28 to 29 mV
   a code near its crossing. The model is 21 mV high at code 8, and 27 mV high with the
   extracted switch's current, so a small offset moves the crossing by a code.

   Decks run by hand, outside the signoff tool, must use its ngspice settings
   (``ngbehavior=hsa``). Without them the pa run at ff_cold, trim 0, code 8 gives 0.15 dB more
   Pout than the same deck under the tool.

Fix
   The model now takes the switch over gate and drain voltage, solved until its drain repeats at
   every step, and the trim with its buffered bits from a transient run of pa_ltrim at the model's
   own node voltages (design note: the model read high at the words the calibration sets, while
   its row held). The drain node's capacitance is still taken at VD, not over the swing.

Result
   Run map_model of commit e4ac390 (``doc/map_model.md``), against the same code map. Pout is
   within 0.5 dB at every trim and code of every corner. The worst errors are -0.38 dB at tt,
   -0.35 at ss_hot, -0.12 at ss_cold and -0.14 at ff_cold, each at code 0, where the gate of the
   trim's code-8 run stands in for the code's own. The crossing lies within one code of the map's
   at 14 of the 16 corners and trims, with the model's interpolated crossing 0.7 to 1.0 code below
   the map's at most of them. It misses at tt, trim 1, where the model's v_start is 25 to 70 mV
   above the map's at codes 0 to 6 and never falls below 0 V (the map crosses between codes 4 and
   5), and at ss_hot, trim 0 (code 1 against 3). So the model is not yet fit to place the bank.
