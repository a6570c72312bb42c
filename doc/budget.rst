CI budget
=========

`make test` runs ten stages in order and prints the wall time of each.
`.ci/run` calls it. The stages are the unit tests, the rebuild of every
cell from source, the characterisation of every cell at every corner into
build/lib, the sweep of the keeper-hold history with its tests, the block
with its tests, the second simulation of the minimum CLK-low width and of
the falling-data setup, the orientation study with its tests,
`signoff run signoff/otkeep.toml`, which runs the margins and noise-hold
benches at every corner and the twelve planted faults, the fault matrix of
the margin tests, read from that signoff run, and the datasheet bench into
build/datasheets. `make keeper` is not a stage.

Runs
----

The 8-core column is ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean
clone of main at bea3c76 with shared/ beside it and nothing else running on
the machine. It ended with SIGNOFF OPEN. The 2-core column is the same
command at TWOCOMMIT under ``taskset -c 0,1``, with nothing else running on
the machine. It ended with TWOVERDICT after TWOMINUTES min.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - 8 cores (s), bea3c76
     - 2 cores (s), TWOCOMMIT
   * - unit
     - 41.0
     - TWOUNIT
   * - rebuild
     - 3.8
     - TWOREBUILD
   * - char
     - 399.7
     - TWOCHAR
   * - history
     - 15.5
     - TWOHISTORY
   * - block
     - 76.2
     - TWOBLOCK
   * - pulse
     - 102.5
     - TWOPULSE
   * - study
     - 12.2
     - TWOSTUDY
   * - signoff
     - 234.2
     - TWOSIGNOFF
   * - faults
     - 22.8
     - TWOFAULTS
   * - datasheets
     - 219.9
     - TWODATASHEETS
   * - whole run
     - 1127.8, the sum of the stages
     - TWOSUM, the sum of the stages

The history stage is new at bea3c76. It runs one ngspice session a domino
cell, 96 keeper-hold instances in all, and its tests. The signoff stage
runs a twelfth fault, foot_removed_precharge, and the margins bench holds
each input of the OR cells in turn, ten more instances of a 1 us hold.

Noise-hold bench
----------------

benches/noise.sp holds the six domino cells for 1 us at a largest step of
1 ns. Its cost in the signoff stage is one run a corner in the spec check
and the two faults that name its rows.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - 8 cores (s)
     - ``taskset -c 0,1`` (s)
   * - ``signoff sim signoff/otkeep.toml noise``, five corners with signoff's extraction of the cells
     - 10.7
     - 14.3
   * - the two noise-hold [[fault]] entries alone, ``signoff run --only faults`` on a copy of the configuration without the other nine
     - 88.4
     - 205.7

Both were run at 818d65d on this machine with nothing else running. A
fault copies the project, rebuilds the cells with `make rebuild`, extracts
them and runs the bench at every corner, so the rebuild and extraction of
the copy take most of its time.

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
     - TWOMINUTES min at TWOCOMMIT, TWOOVER
   * - CI, 8 cores
     - 30 min
     - 18.8 min at bea3c76, the sum of the stages
   * - one cell drawn in Magic
     - 20 s
     - the seven cells together in 3.8 s, the whole rebuild stage
   * - characterisation, all row cells, one corner, one core
     - 8 min
     - 10.2 min, over
   * - ORFS block, 8 cores
     - 8 min
     - 1.3 min, the whole block stage
   * - signoff run, 8 cores
     - 10 min
     - 3.9 min

The characterisation figure is the sum of the 35 worker times that the
char stage printed at bea3c76, 3072 s, divided by the five corners. A
corner takes 249 s for otkeep_dor8_2 and 155 s for otkeep_dand4_2 on
average, against 73, 52, 46, 35 and 5 s for otkeep_dand4_1,
otkeep_dao21_1, otkeep_dor4_1, otkeep_dand2_1 and otkeep_ckdrv_4. The
workers shared the 8 cores with each other, so a worker alone would take
less.

Nothing that signoff judges was cut.
