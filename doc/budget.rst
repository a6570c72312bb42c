CI budget
=========

`make test` runs twelve stages and prints the wall time of each.
`.ci/run` calls it. The stages are the rebuild of every cell from source,
the orientation study with its tests, the extraction of every cell, the
characterisation of every cell at every corner into build/lib, the unit
tests, the sweep of the keeper-hold history with its tests, the block with
its tests, `signoff run signoff/otkeep.toml`, which runs the margins and
noise-hold benches at every corner and the twelve planted faults, the
second simulation of the minimum CLK-low width and of the falling-data
setup, the datasheet benches, the fault matrix of the margin tests, read
from that signoff run, and the datasheet pages into build/datasheets.
`make keeper` is not a stage.

Since 0eec4e0 the unit tests, the history sweep and the block run one
after another beside the characterisation, and the pulse check runs beside
signoff at a lower priority, because signoff leaves cores idle while its
last faults run their corners one after another. The datasheet benches run
there as well since 7d3d278, and the pages follow signoff. The whole run is
then shorter than the sum of its stages. The study redraws and extracts two
library cells, so it runs alone before the extraction.

Runs
----

The 8-core columns are ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a
clean clone of main with shared/ beside it and nothing else running on the
machine, at 400992b, 0a554a5 and at ad8ac4d, all with nine cells. All
ended with SIGNOFF OPEN, after 44.2, 25.3 and 28.9 min by the sum of their
stages. The
2-core columns are the same command under ``taskset -c 0,1`` with nothing
else running on the machine, at 0a554a5 and at ca50c5c. Both ended with
SIGNOFF OPEN, after 77.8 and 77.4 min by the sum of their stages.
ca50c5c differs from ad8ac4d in documents and in the study stage, which
also runs signoff's drc, lvs and abutment checks on both orientations of
the study cells.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Stage
     - 8 cores (s), 400992b
     - 8 cores (s), 0a554a5
     - 8 cores (s), ad8ac4d
     - 2 cores (s), 0a554a5
     - 2 cores (s), ca50c5c
   * - unit
     - 33.8
     - 43.2
     - 72.8
     - 46.0
     - 61.9
   * - rebuild
     - 2.5
     - 3.2
     - 6.5
     - 3.8
     - 6.6
   * - char
     - 770.5
     - 750.5
     - 671.8
     - 2924.1
     - 2332.9
   * - history
     - 6.9
     - 9.6
     - 21.0
     - 12.7
     - 26.4
   * - block
     - 48.1
     - 47.1
     - 99.6
     - 53.5
     - 109.4
   * - pulse
     - 233.9
     - 228.2
     - 151.8
     - 859.2
     - 274.1
   * - study
     - 12.6
     - 16.1
     - 14.8
     - 16.2
     - 31.2
   * - signoff
     - 1402.9
     - 225.3
     - 372.5
     - 400.4
     - 952.4
   * - faults
     - 12.8
     - 16.9
     - 39.9
     - 12.8
     - 27.5
   * - datasheets
     - 126.1
     - 176.9
     - 282.2
     - 337.5
     - 824.3
   * - whole run
     - 2650.1, the sum of the stages
     - 1517.0, the sum of the stages
     - 1732.9, the sum of the stages
     - 4666.2, the sum of the stages
     - 4646.7, the sum of the stages

At e3539e2 the width search adds a dropped evaluate of each stack that
raises an input at six delays, 24 more evaluates for otkeep_dand4_1,
otkeep_dand4_2 and otkeep_dao22_1 each and 12 for otkeep_dand2_1,
otkeep_dao21_1 and otkeep_doa22_1. ``tclsh char/characterise.tcl -j 8``
on that tree, with nothing else running, took 51.5 min, and its 45
worker times summed to 23963 s, 79.9 min a corner. On the same day
otkeep_dor8_2, whose evaluates did not change, took 1028 s a corner
against 322 s at 400992b, so that day's machine ran the workers about
three times slower. The same day ``.ci/run`` at 8b62ece, whose code is
that of e3539e2, ended with SIGNOFF OPEN after 109.9 min by the sum of
its stages, 78.0, 7.2, 2628.8, 18.7, 110.2, 456.4, 29.6, 2985.9, 24.9
and 254.3 s in the order of the table. Its faults check took 2434 s.

``.ci/run`` on a clean clone at 245dfc4 and at 0e3e00b, each with nothing
else running on the machine, ended with SIGNOFF OPEN after 93.9 min by the
clock both times, against 125.1 min by the sum of the stages before the
datasheet bench at 2f58c78. The same run at 1585c46 ended with SIGNOFF
OPEN after 37.6 min by the clock. Their stages took the times below, in
seconds. The unit, history and block stages ran beside the char stage,
and the pulse stage, and from 0e3e00b the datasheet benches, beside the
signoff stage.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Stage
     - 245dfc4
     - 0e3e00b
     - 1585c46
   * - rebuild
     - 4.2
     - 4.4
     - 2.4
   * - study
     - 16.5
     - 18.0
     - 12.1
   * - extract
     - 1.8
     - 2.0
     - 1.3
   * - unit
     - 66.7
     - 80.5
     - 39.4
   * - history
     - 23.3
     - 25.6
     - 9.5
   * - block
     - 138.7
     - 141.8
     - 98.1
   * - char
     - 3026.9
     - 3472.4
     - 1135.5
   * - pulse
     - 1378.3
     - 1611.2
     - 799.6
   * - datasheet benches
     - in the datasheets stage
     - 1238.6
     - 646.7
   * - signoff
     - 2331.2
     - 2109.7
     - 1094.2
   * - faults
     - 32.4
     - 25.4
     - 13.1
   * - datasheets
     - 222.0
     - 3.4
     - 2.0

The 45 worker times of the char stage summed to 23783 s at 245dfc4 and to
27075 s at 0e3e00b, whose code is the same, 79.3 and 90.3 min a corner,
with otkeep_dor8_2 at 1375 and 1591 s a corner on average. At 1585c46 they
summed to 8811 s, 29.4 min a corner, with otkeep_dor8_2 at 548 s a corner.
The code of otkeep_dor8_2's characterisation did not change, so most of
the drop is that day's machine running the workers about three times
faster. The faults check of signoff took 1884 s at 245dfc4, 1688 s at
0e3e00b and 888 s at 1585c46, against 2542 s at 2f58c78, and the spec
check 446 s, 421 s and 205 s against 638 s.

At 1585c46 the width search runs the dropped evaluates in a sweep of
their delays after the search of the other evaluates, against six fixed
delays in every trial of the search before. On one worker,
otkeep_dand4_2 at ss_n40 took 433 s with the code of 131bc69 and 330 s
with that of 1585c46, in two runs of the same day, each beside other
ngspice runs. The width search took 328 s of the first, and the searches
and sweeps 219 s of the second. ``tclsh char/characterise.tcl -j 8 --out lib`` at 1585c46, with
the unit tests running beside it for about 5 min, took 20.4 min, and its
45 worker times summed to 9549 s.

At 669c663 the step of the margins bench may grow to 10 ns against 1 ns, which
shortens the quiet microsecond of the keeper hold. Two runs of
``ngspice -b`` side by side at the lowest priority during the faults check
of ``.ci/run`` at 245dfc4, with one thread each, on the ss_n40 deck of
0eec4e0 and on the same deck with the larger step, took 238.0 s and
211.4 s, the larger step the faster. The hold, precharge and
charge-sharing measures came out the same, and the contention delays
differ by at most 0.0043 %.

At 0eec4e0 each contention instance of the margins bench runs the cases
of one rising pin, against at most three before, so the bench holds 123
instances against 78 and its contention cases end after six cycles against
eighteen. Two runs of ``ngspice -b`` side by side with one thread each, on
the deck that signoff wrote at ss_n40 in ``.ci/run`` at 2f58c78 and on the
same deck with the contention instances of 0eec4e0, took 300.8 s and
404.2 s, the new deck the faster. Their 510 contention delays differ by at
most 0.047 %, and the greatest delay of each cell by at most 0.021 %.

At 9b25c5b each point of the tables takes the slowest of its arc's side
states, which run in rounds at every slew, and the CLK evaluate arc tries
every input high as well. otkeep_dor8_2 runs nine rounds at each slew,
otkeep_dao22_1 seven, and otkeep_dor4_1, otkeep_dao21_1 and otkeep_doa22_1
five. ``tclsh char/characterise.tcl -j 8 --out lib`` on that tree, with
the unit tests running beside it twice for about 2 min each, took 72.2
min, and its 45 worker times summed to 33770 s, 112.6 min a corner.
``.ci/run`` at 2f58c78, whose margins bench runs 510 contention cases
against 456, stopped in the faults stage with exit 2 after 125.1 min by
the sum of its stages, 95.2, 6.9, 3621.6, 11.9, 63.5, 486.2, 38.7, 3181.8
and 1.7 s in the order of the table, before the datasheet bench. Its char
stage's 45 worker times summed to 28588 s, 95.3 min a corner, with
otkeep_dor8_2 at 1741 s a corner on average against 1028 s at 8b62ece. Its
faults check took 2542 s.

At 400992b the contention instances of the margins bench run 456 cases,
every evaluate arc through each single path from two histories at three
slews, one case every 16 ns, against 23 CLK arcs before. One run of the
bench at ff_125 with one ngspice thread took 183 s at 400992b against
25 s at e6759db, in probes on the netlists of `make extract`. The signoff
stage runs it at each corner and in ten of the twelve faults, and its
faults check took 1121 s of the stage's 1403 s. The characteriser
runs every table transient from both histories. The char stage grew
little, because the width and setup searches take most of its time. The
2-core run was not repeated at 400992b, and its figure stays that of
0a554a5.

At 0a554a5 the characteriser finds the setups before the minimum CLK-low
width, tries a side state of inputs falling together in the setup search
and runs a late evaluate for each setup side state in the width search,
so the char stage grew. The pulse stage simulates more evaluates at each
width point, in one deck a point, and the setups of otkeep_dor8_2 and of
the ff_125 corner as well. The stages whose code did not change ran
faster at 0a554a5 than at ad8ac4d, the unit stage in 43.2 s against
72.8 s and the signoff stage in 225.3 s against 372.5 s, so runs of
different days on this machine differ by up to 40 %.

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
     - 77.8 min at 0a554a5, over, not measured since
   * - CI, 8 cores
     - 30 min
     - 93.9 min at 0e3e00b and at 245dfc4 by the clock, 125.1 min at 2f58c78 before the datasheet bench, 109.9 min at 8b62ece on a slow day, 44.2 min at 400992b, over
   * - one cell drawn in Magic
     - 20 s
     - the nine cells together in 2.5 s at 400992b, the whole rebuild stage
   * - characterisation, all row cells, one corner, one core
     - 8 min
     - 90.3 min at 0e3e00b, 79.3 min at 245dfc4, 95.3 min at 2f58c78, 79.9 min at e3539e2 on a slow day, 20.0 min at 400992b, over
   * - ORFS block, 8 cores
     - 8 min
     - 0.8 min at 400992b, the whole block stage
   * - signoff run, 8 cores
     - 10 min
     - 35.2 min at 0e3e00b beside the pulse check and the datasheet benches, 38.9 min at 245dfc4 beside the pulse check, 53.0 min at 2f58c78, 49.8 min at 8b62ece on a slow day, 23.4 min at 400992b, over

The characterisation figure is the sum of the 45 worker times that the
char stage printed at 400992b, 5996 s, divided by the five corners. A
corner takes 322 s for otkeep_dor8_2, 207 s for otkeep_dao22_1, 193 s for
otkeep_dand4_2 and 148 s for otkeep_doa22_1 on average, against 115, 90,
77, 46 and 3 s for otkeep_dand4_1, otkeep_dao21_1, otkeep_dor4_1,
otkeep_dand2_1 and otkeep_ckdrv_4. The workers shared the 8 cores with
each other, so a worker alone would take less. At 0a554a5 the same sum
was 5820 s, 19.4 min a corner, at ad8ac4d 5206 s, 17.4 min, at 22b6067
3893 s, 13.0 min, and at bea3c76 3072 s, 10.2 min.

On 2 cores at 0a554a5 the characterisation takes 48.7 min, the signoff
stage 6.7 min and the datasheet bench 5.6 min, so the 2-core run exceeds
its budget by 17.8 min, against 17.4 min at ca50c5c, 4 min at 22b6067 with
seven cells and 19 min at 30ec4fa.

Nothing that signoff judges was cut.
