Benches ran their transient twice
=================================

Symptom
   The pa bench took twice the expected time, and the first cal bench failed with "This VVP
   simulation has already run and can not be reused" from d_cosim, followed by a dead SAR.

Cause
   In batch mode ngspice runs the netlist's analysis once more after the ``.control`` block when
   the netlist also holds ``.meas`` lines. The second run of d_cosim finds its Icarus simulation
   used up. A ``.meas ... param=`` line is also evaluated again after the block and reported failed.

Fix
   Every bench with a ``.control`` block takes its measures there (control-mode ``meas``, ``let``
   and ``print``) and has no ``.meas`` line in the netlist.
