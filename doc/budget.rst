CI budget
=========

`make test` runs nine stages in order and prints the wall time of each.
`.ci/run` calls it. The stages are the unit tests, the rebuild of every
cell from source, the characterisation of every cell at every corner into
build/lib, the block with its tests, the second simulation of the minimum
precharge pulse width, the fault matrix of the margin tests, the
orientation study with its tests, `signoff run signoff/otkeep.toml`, which
runs the margins bench at every corner and the nine planted faults, and
the datasheet bench into build/datasheets.

Runs
----

Both runs were made on a clean clone of main with shared/ beside it, by
``HOME=$(mktemp -d) CI=true bash .ci/run``, on a machine with 8 cores. The
8-core run ran at b7db839. The 2-core run put ``taskset -c 0,1`` before
``bash`` and ran at 32aa2b0, whose changes since b7db839 share two report
procedures between the scripts and add the clock drivers' edges to their
pages. Both ended with SIGNOFF OPEN, the open items being those of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
   * - unit
     - 38.0
     - 31.4
   * - rebuild
     - 3.2
     - 2.9
   * - char
     - 226.7
     - 625.4
   * - block
     - 82.8
     - 89.5
   * - pulse
     - 24.6
     - 31.0
   * - faults
     - 123.9
     - 238.5
   * - study
     - 11.9
     - 9.2
   * - signoff
     - 182.3
     - 311.1
   * - datasheets
     - 214.3
     - 266.5
   * - whole run, by ``time``
     - 908
     - 1607

The block stage holds the OpenROAD-flow-scripts run, then block/check.tcl
and tests/block. The faults stage runs the margins bench at five corners
in four trees, and the signoff stage runs it at five corners for the rows
and 21 times more for the nine faults, whose rows take one corner or five.
The datasheets stage runs three ngspice sessions, one a corner, and so
gains little from more than three cores.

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
     - 26.8 min
   * - CI, 8 cores
     - 30 min
     - 15.1 min
   * - one cell drawn in Magic
     - 20 s
     - the five cells together in 3.2 s
   * - characterisation, all row cells, one corner, one core
     - 8 min
     - 4.1 min
   * - ORFS block, 8 cores
     - 8 min
     - 1.4 min, the whole block stage
   * - signoff run, 8 cores
     - 10 min
     - 3.0 min

The characterisation figure is the sum of the 25 worker times that the
2-core run printed, 1223 s, divided by the five corners. Each worker loads
the models once and characterises one cell at one corner, for the reason
given under "Changes to the plan" in the design review. otkeep_dand4_1 and
otkeep_dor4_1 take the longest, 72 s and 68 s a corner on average in the
2-core run, against 52 s for otkeep_dao21_1, 39 s for otkeep_dand2_1 and
13 s for otkeep_ckdrv_4.

Nothing was cut.
