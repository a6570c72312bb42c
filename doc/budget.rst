CI budget
=========

`make test` runs eight stages in order and prints the wall time of each.
`.ci/run` calls it. The stages are the unit tests, the rebuild of every
cell from source, the characterisation of every cell at every corner into
build/lib, the block with its tests, the second simulation of the minimum
precharge pulse width, the fault matrix of the margin tests, the
orientation study with its tests, and `signoff run signoff/otkeep.toml`,
which runs the margins bench at every corner and the nine planted faults.

Runs
----

Both runs were made on a clean clone of main with shared/ beside it, by
``HOME=$(mktemp -d) CI=true bash .ci/run``, on a machine with 8 cores. The
2-core run put ``taskset -c 0,1`` before ``bash`` and ran at f1de4d8. The
8-core run ran at 019a976, whose changes since f1de4d8 move shared readers
of the scripts into files of their own and change no figure. Both ended
with SIGNOFF OPEN, the open items being those of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
   * - unit
     - 32.8
     - 27.1
   * - rebuild
     - 2.9
     - 2.3
   * - char
     - 232.6
     - 605.5
   * - block
     - 97.7
     - 97.2
   * - pulse
     - 28.9
     - 25.4
   * - faults
     - 157.6
     - 248.4
   * - study
     - 13.6
     - 13.1
   * - signoff
     - 156.9
     - 389.0
   * - whole run, by ``time``
     - 724
     - 1409

The block stage holds the OpenROAD-flow-scripts run, then block/check.tcl
and tests/block. The faults stage runs the margins bench at five corners
in four trees, and the signoff stage runs it at five corners for the rows
and 21 times more for the nine faults, whose rows take one corner or five.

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
     - 23.5 min
   * - CI, 8 cores
     - 30 min
     - 12.1 min
   * - one cell drawn in Magic
     - 20 s
     - the five cells together in 2.9 s
   * - characterisation, all row cells, one corner, one core
     - 8 min
     - 4.0 min
   * - ORFS block, 8 cores
     - 8 min
     - 1.6 min, the whole block stage
   * - signoff run, 8 cores
     - 10 min
     - 2.6 min

The characterisation figure is the sum of the 25 worker times that the
2-core run printed, 1191 s, divided by the five corners. Each worker loads
the models once and characterises one cell at one corner, for the reason
given under "Changes to the plan" in the design review. otkeep_dand4_1 and
otkeep_dor4_1 take the longest, 69 s and 68 s a corner on average in the
2-core run, against 51 s for otkeep_dao21_1, 38 s for otkeep_dand2_1 and
13 s for otkeep_ckdrv_4.

Nothing was cut.
