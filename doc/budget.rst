CI budget
=========

`make test` runs nine stages in order and prints the wall time of each.
`.ci/run` calls it. The stages are the unit tests, the rebuild of every
cell from source, the characterisation of every cell at every corner into
build/lib, the block with its tests, the second simulation of the minimum
CLK-low width and of the falling-data setup, the fault matrix of the
margin tests, the orientation study with its tests, `signoff run
signoff/otkeep.toml`, which runs the margins bench at every corner and the
nine planted faults, and the datasheet bench into build/datasheets.

Runs
----

Both runs were made on a clean clone of main with shared/ beside it, by
``HOME=$(mktemp -d) CI=true bash .ci/run``, on a machine with 8 cores. The
8-core run ran at 91af2f6. The 2-core run put ``taskset -c 0,1`` before
``bash`` and ran at 003bb7c, whose only change since 91af2f6 moves the
reader of the setup table into scripts/liberty_reader.tcl. Both ended with
SIGNOFF OPEN, the open items being those of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
   * - unit
     - 42.0
     - 43.7
   * - rebuild
     - 3.4
     - 3.2
   * - char
     - 327.7
     - 1025.5
   * - block
     - 96.9
     - 102.7
   * - pulse
     - 83.7
     - 261.1
   * - faults
     - 150.6
     - 395.1
   * - study
     - 12.7
     - 14.8
   * - signoff
     - 177.8
     - 494.3
   * - datasheets
     - 249.6
     - 392.3
   * - whole run, by ``time``
     - 1146
     - 2734

The block stage holds the OpenROAD-flow-scripts run, then block/check.tcl
and tests/block. The char stage grew from 625 to 1026 s on 2 cores with
the setup and the new width search, and the pulse stage from 31 to 261 s
with the second simulation of the setup. The faults, signoff and datasheet
stages, which did not change, took 238, 311 and 267 s on 2 cores at
32aa2b0 and 395, 494 and 392 s in this run. The faults stage runs the
margins bench at five corners in four trees, and the signoff stage runs it
at five corners for the rows and 21 times more for the nine faults, whose
rows take one corner or five. The datasheets stage runs three ngspice
sessions, one a corner, and so gains little from more than three cores.

Against the budget
------------------

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Item
     - Budget
     - Measured
   * - CI, 2 cores
     - 60 min
     - 45.6 min
   * - CI, 8 cores
     - 30 min
     - 19.1 min
   * - one cell drawn in Magic
     - 20 s
     - the five cells together in 3.2 s
   * - characterisation, all row cells, one corner, one core
     - 8 min
     - 6.7 min
   * - ORFS block, 8 cores
     - 8 min
     - 1.4 min, the whole block stage
   * - signoff run, 8 cores
     - 10 min
     - 3.0 min, the whole signoff stage

The characterisation figure is the sum of the 25 worker times that the
2-core run printed, 2004 s, divided by the five corners. Each worker loads
the models once and characterises one cell at one corner, for the reason
given under "Changes to the plan" in the design review. otkeep_dand4_1 and
otkeep_dor4_1 take the longest, 133 s and 98 s a corner on average in the
2-core run, against 90 s for otkeep_dao21_1, 64 s for otkeep_dand2_1 and
15 s for otkeep_ckdrv_4. At tt_27 in that run the transients of the
pulse-width search took 19 to 39 % of a domino worker's time and those of
the setup 3 to 14 %, by the times that each worker's session log in
build/char records. The two drive-2 cells will take this figure past the
budget unless the searches grow cheaper.

Nothing was cut.
