CI budget
=========

`make test` runs nine stages in order and prints the wall time of each.
`.ci/run` calls it. The stages are the unit tests, the rebuild of every
cell from source, the characterisation of every cell at every corner into
build/lib, the block with its tests, the second simulation of the minimum
CLK-low width and of the falling-data setup, the orientation study with
its tests, `signoff run signoff/otkeep.toml`, which runs the margins and
noise-hold benches at every corner and the eleven planted faults, the
fault matrix of the margin tests, read from that signoff run, and the
datasheet bench into build/datasheets. `make keeper` is not a stage.

Runs
----

The 8-core column is `make test` at 43d9d15 in the working tree on this
machine with 8 cores and nothing else running. Its signoff stage failed on
the keeper_halved_noise_hold fault, which was not yet listed in
signoff/pending, so the signoff, fault and datasheet stages were run again
by their make targets at 818d65d, which adds only that row. The table
gives those three stages from the second run. The 2-core column is
``.ci/run`` on a clean clone of main at 30ec4fa with an empty HOME under
``taskset -c 0,1``, with nothing else running on the machine. It ended
with SIGNOFF OPEN after 79.1 min.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - 8 cores (s), 43d9d15 and 818d65d
     - 2 cores (s), 30ec4fa
   * - unit
     - 51.9
     - 60.6
   * - rebuild
     - 5.3
     - 5.6
   * - char
     - 593.1
     - 2475.5
   * - block
     - 137.5
     - 130.8
   * - pulse
     - 143.3
     - 416.8
   * - study
     - 14.9
     - 16.3
   * - signoff
     - 281, of which 208.6 for the eleven faults and 43.2 for the margins and noise benches
     - 730.6
   * - faults
     - 39
     - 49.4
   * - datasheets
     - 282
     - 862.0
   * - whole run
     - 1548, the sum of the stages
     - 4747.6, the sum of the stages

The signoff stage fell from 839 s at 8651af1 to 281 s, although it now
runs the noise-hold bench and two more faults. benches/margins.sp lets
its step grow to 1 ns rather than 100 ps. The keeper hold's microsecond
after CLK rises is quiet, and the edges before it are resolved by the
step control at their breakpoints. One run of the deck at ss_n40 took
46 s against 171 s, on the machine shared with other work. In that run
and one at ff_125 the contention delays of every cell agreed within
0.01 ps and the charge-sharing peaks within 0.5% of their values, and the
keeper-hold droops, all under 0.03% of VDD, within 0.0012% of VDD.

``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone of main at
283e46c, with shared/ beside it and nothing else running on the 8 cores,
took 27.4 min and ended with SIGNOFF OPEN. Its stages took 58.3, 5.6,
709.5, 103.3, 147.3, 14.2, 268.9, 44.5 and 292.6 s in the order of the
table above.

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
     - 79.1 min at 30ec4fa, over
   * - CI, 8 cores
     - 30 min
     - 27.4 min by ``time`` for ``.ci/run`` at 283e46c
   * - one cell drawn in Magic
     - 20 s
     - the seven cells together in 5.3 s, the whole rebuild stage
   * - characterisation, all row cells, one corner, one core
     - 8 min
     - 15.3 min, over
   * - ORFS block, 8 cores
     - 8 min
     - 2.3 min, the whole block stage
   * - signoff run, 8 cores
     - 10 min
     - 4.7 min

The characterisation figure is the sum of the 35 worker times that the
char stage printed, 4580 s, divided by the five corners. A corner takes
340 s for otkeep_dor8_2 and 221 s for otkeep_dand4_2 on average, against
124, 85, 84, 56 and 7 s for otkeep_dand4_1, otkeep_dao21_1, otkeep_dor4_1,
otkeep_dand2_1 and otkeep_ckdrv_4. The workers shared the 8 cores with
each other, so a worker alone would take less.

On 2 cores the characterisation alone takes 41.3 min and the datasheet
bench 14.4 min, so the 2-core run exceeds its budget by 19 min although its
signoff stage fell to 12.2 min.

Nothing that signoff judges was cut.
