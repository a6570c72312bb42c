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

The 8-core columns are ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a
clean clone of main with shared/ beside it and nothing else running on the
machine, at ad8ac4d with nine cells and at 22b6067 with seven. Both ended
with SIGNOFF OPEN, after 28.9 and 22.8 min by the sum of their stages. The
2-core columns are the same command under ``taskset -c 0,1`` with nothing
else running on the machine, at ca50c5c with nine cells and at 22b6067 with
seven. Both ended with SIGNOFF OPEN, after 77.4 and 64.0 min by the sum of
their stages. ca50c5c differs from ad8ac4d in documents and in the study
stage, which also runs signoff's drc, lvs and abutment checks on both
orientations of the study cells.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Stage
     - 8 cores (s), ad8ac4d
     - 8 cores (s), 22b6067
     - 2 cores (s), ca50c5c
     - 2 cores (s), 22b6067
   * - unit
     - 72.8
     - 52.8
     - 61.9
     - 41.4
   * - rebuild
     - 6.5
     - 4.7
     - 6.6
     - 3.7
   * - char
     - 671.8
     - 512.3
     - 2332.9
     - 1716.1
   * - history
     - 21.0
     - 16.3
     - 26.4
     - 28.3
   * - block
     - 99.6
     - 103.9
     - 109.4
     - 114.1
   * - pulse
     - 151.8
     - 123.2
     - 274.1
     - 356.0
   * - study
     - 14.8
     - 11.1
     - 31.2
     - 13.8
   * - signoff
     - 372.5
     - 295.9
     - 952.4
     - 846.2
   * - faults
     - 39.9
     - 28.0
     - 27.5
     - 35.1
   * - datasheets
     - 282.2
     - 219.9
     - 824.3
     - 686.2
   * - whole run
     - 1732.9, the sum of the stages
     - 1368.1, the sum of the stages
     - 4646.7, the sum of the stages
     - 3840.9, the sum of the stages

At ad8ac4d the library has otkeep_dao22_1 and otkeep_doa22_1 as well. Every
stage that runs per cell grew with them: the characterisation by 45
worker runs against 35, the signoff stage by two cells in every check and
bench, and the datasheet bench by two pages. The unit stage draws every
cell once more to compare its views with the committed ones. The study
stage draws, extracts and checks both orientations of otkeep_doa22_1 as
well.

The history stage is new at bea3c76. It runs one ngspice session a domino
cell, 96 keeper-hold instances in all, and its tests. The signoff stage
runs a twelfth fault, foot_removed_precharge, and the margins bench holds
each input of the OR cells in turn, ten more instances of a 1 us hold.
The same command at bea3c76, before the margins deck saved only its
measured nodes, took 1127.8 s by the sum of its stages, 41.0, 3.8,
399.7, 15.5, 76.2, 102.5, 12.2, 234.2, 22.8 and 219.9 s in the order of
the table. Its char stage, whose code is the same as at 22b6067, took
399.7 s against 512.3 s, so two runs on this machine differ by up to a
quarter.

Noise-hold bench
----------------

benches/noise.sp holds the eight domino cells for 1 us at a largest step of
1 ns. The figures below are those of the deck with six. Its cost in the signoff stage is one run a corner in the spec check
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
     - 77.4 min at ca50c5c, over
   * - CI, 8 cores
     - 30 min
     - 28.9 min at ad8ac4d
   * - one cell drawn in Magic
     - 20 s
     - the nine cells together in 6.5 s at ad8ac4d, the whole rebuild stage
   * - characterisation, all row cells, one corner, one core
     - 8 min
     - 17.4 min, over
   * - ORFS block, 8 cores
     - 8 min
     - 1.7 min at ad8ac4d, the whole block stage
   * - signoff run, 8 cores
     - 10 min
     - 6.2 min at ad8ac4d

The characterisation figure is the sum of the 45 worker times that the
char stage printed at ad8ac4d, 5206 s, divided by the five corners. A
corner takes 316 s for otkeep_dor8_2, 207 s for otkeep_dand4_2, 147 s for
otkeep_dao22_1 and 98 s for otkeep_doa22_1 on average, against 106, 61,
59, 42 and 6 s for otkeep_dand4_1, otkeep_dor4_1, otkeep_dao21_1,
otkeep_dand2_1 and otkeep_ckdrv_4. The workers shared the 8 cores with
each other, so a worker alone would take less. At 22b6067 the same sum
was 3893 s, 13.0 min a corner, and at bea3c76 3072 s, 10.2 min.

On 2 cores at ca50c5c the characterisation takes 38.9 min, the signoff
stage 15.9 min and the datasheet bench 13.7 min, so the 2-core run exceeds
its budget by 17.4 min, against 4 min at 22b6067 with seven cells and 19 min
at 30ec4fa.

Nothing that signoff judges was cut.
