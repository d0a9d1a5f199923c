The CI ran past its two hours
=============================

Symptom
   The CI record of commit 5b5f42a: the Python tests took 529 s, the layouts passed, and the
   sign-off run of classe_pa was cut off at the CI's 7200 s, so nothing after it ran. A run of
   ``.ci/run`` on a clean clone of the same commit on this machine (8 cores) started the sign-off
   run at 02:23 and had not finished it at 05:11: the cal bench took 31 to 106 minutes a corner,
   the gap bench 34 to 121, each of the 40 latch samples 6 to 8, the model bench 22 to 42 with two
   runs at a time, and the stop, sense, ctrl, drive and bits benches had not ended.

Cause
   Each bench's deck was sound; the work in them was not.

   - The bank and trim bits leave the logic through eleven kit buf_16 cells (pa_ctrl_bits). The
     kit's netlist of that cell has 44 transistors, so the bit drivers were 484 of the cal deck's
     750 devices, and the device loads set the run time. The ctrl and bits benches carry the same
     drivers.
   - The gap bench ran its own calibration, the cal deck again with a shorter tail, so each corner's
     calibration ran twice.
   - Each pa-deck run found the switch's threshold by sweeping its copy's gate over 400 DC points.
     Every point solves the whole core, in about 130 Newton iterations, so the sweep took 75 of the
     run's 207 s at the typical corner (scratch run of the pa deck with ngspice's accounting on).
   - The model bench's 51 word runs, the latch bench's 44 flat-drain runs and the stop and sense
     benches took steps of at most 2 ps, which set nearly every step (21108 time points in 40 ns
     of the pa deck).
   - The Python tests ran one at a time; the logic bench's nine slip cases take 50 to 90 s each.

Fix
   - pa_buf16 (in the control block's file) is the kit's buf_16 with its fingers merged: 6 + 6 input
     and 16 + 16 output devices of one size become one device of that many fingers each, and each
     group of cells on one bit becomes one instance of that many cells. It is the same circuit; a
     test runs four kit cells against pa_buf16 of four cells into 2 pF at the typical and slow
     corners and holds both edges within 0.1 ps (they agree to the printed digits). 100 ns of the
     cal deck at tt took 6 minutes against 16 (scratch runs side by side), the ctrl bench at tt 5
     against 26 minutes, with the same code, DONE time and divider power, and the bits bench
     11 s against 3 minutes with the same 253.8 ps.
   - The cal bench is a command that writes the cal deck and runs it through a shared run: the
     first of the cal and gap benches to come to a corner runs it, and the other waits for it and
     copies its log and data. The run is named by its deck, with its header, netlist and linked
     logic by content, so only the same circuit is shared. The model and gap benches write their
     pa runs at a word alike and share them the same way. ``make test`` runs the sign-off with four
     runs more than cores, for the four gap runs that wait.
   - The pa deck finds the switch current with the gate at VDD from one DC point, then 1 % of it on
     a 50 mV sweep and again on a 5 mV sweep 50 mV either side: 59 points in place of 400. The
     threshold moved by 0.02 mV at the typical corner and the run took 19 s in place of 130 s for
     that part.
   - The model and gap benches, which read output power and efficiency, run the pa deck with 5 ps
     steps (the pa bench keeps 2 ps for the drain at turn-on): at code 8, trim 1, typical corner,
     Pout moved by 0.002 dB and efficiency by 0.04 points. The latch bench's 40 mismatch samples
     take 5 ps steps, which moved the trip by 0.6 mV at the typical corner; its corner,
     sloped-drain and decision rows set 2 ps (``at = {tmax = "2p"}``). A first cut that gave 5 ps to
     every flat-drain run failed row dec_slack at ss_cold in the CI run of commit 9e99cad
     (-3.59 ns): a decision balanced within 0.057 mV hung for 9.26 ns, against 3.50 ns for
     0.015 mV at 2 ps, an artefact of the step; and a sloped drain moved the trip by 3.4 mV at
     25 mV/ps. The stop bench's peaks read about 1 mV lower with 5 ps, and the sense bench's bias
     about 0.2 mV, with the settling time the same to 0.1 ps.
   - The Python tests run side by side, one a core (pytest-xdist).

   The scratch runs named above were made here at one corner each, with the configured netlists
   (extracted switch, bank and last driver stage, the other blocks from their schematics), and
   were not kept.

   A faster servo in the latch bench (32 decisions, steps shrinking with a 30 ns time constant)
   was tried and not taken: its trip at the typical corner read -12.9 mV against -5.1 mV, so the
   latch's trip still moves after 100 ns of dithering and the 48 decisions stay.

Result
   The CI run of commit f03e482 (``.ci/run`` on a clean clone with an empty HOME) exited 0 after
   4855 s, 81 minutes on 8 cores: the tests in 194 s, the sign-off run of classe_pa ending SIGNOFF
   OPEN with its spec items in 4461 s, and the three block configurations SIGNOFF PASS. The
   calibration ran once a corner, in 12 minutes at ss_hot, 28 at ss_cold, 42 at tt and 51 at
   ff_cold with the machine full, against 31 to 106 minutes for the cal bench and again for the
   gap bench before. Every figure repeats the CI run of commit 98f2f4c to the digits the README
   shows (extracted switch, bank and last driver stage, the other blocks from their schematics;
   the model rows from the model), except those of the benches that now take 5 ps steps: the
   efficiency gap at ss_hot 1.51 against 1.52 points, the latch's offset sigma 5.78 against
   5.82 mV and the model rows; and the peak drain voltage at ss_cold, 1.983 against 1.982 V. The
   CI is still over the specification's 30-minute aim (pending ``ci_time``).
