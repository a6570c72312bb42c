CI budget
=========

`make test` runs nine stages in order and prints the wall time of each.
`.ci/run` calls it. The stages are the unit tests, the rebuild of every
cell from source, the characterisation of every cell at every corner into
build/lib, the block with its tests, the second simulation of the minimum
CLK-low width and of the falling-data setup, the orientation study with
its tests, `signoff run signoff/otkeep.toml`, which runs the margins bench
at every corner and the nine planted faults, the fault matrix of the
margin tests, read from that signoff run, and the datasheet bench into
build/datasheets.

Runs
----

Both runs were made at 8651af1 on a clean clone of main with shared/
beside it, by ``HOME=$(mktemp -d) CI=true bash .ci/run``, on this machine
with 8 cores. The 8-core run started at 15:42 and ended with SIGNOFF OPEN,
the open items being those of signoff/pending. The 2-core run put
``taskset -c 0,1`` before ``bash`` and started at 16:07, while the 8-core
run was in its signoff stage. From then on the 8-core run's processes were
held to the other six cores, so the last part of its signoff stage, the
[[fault]] runs, and its fault and datasheet stages ran on six cores.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
   * - unit
     - 50.2
     - 57.2
   * - rebuild
     - 5.0
     - 5.2
   * - char
     - 577.8
     - 2245.9
   * - block
     - 101.1
     - 117.4
   * - pulse
     - 139.2
     - 372.7
   * - study
     - 15.6
     - 14.7
   * - signoff
     - 838.9, of which 693.7 for the nine faults
     - not finished, see below
   * - faults
     - 39.2
     - not reached
   * - datasheets
     - 275.6
     - not reached
   * - whole run, by ``time``
     - 2043
     - not finished, over 60 min

The 2-core run had not finished when this page was written. Its first six
stages took 2813 s, 46.9 min, and its signoff stage, which took 839 s on
8 cores, was still running 60 minutes after the run began. The 8-core run
shared the machine with it from 16:07 to 16:16, on cores 2 to 7, and so
did a last run at bb18a89 from 16:25, so its figures are those of two
cores beside other work, not of a machine with two cores alone.

The library grew from five cells to seven with otkeep_dand4_2 and
otkeep_dor8_2. Their characterisation takes 2840 of the 4493 s that the
8-core run's 35 workers printed, and their instances in benches/margins.sp
carry the signoff stage, 839 s against 178 s at 91af2f6. These changes since the runs at 91af2f6 and 003bb7c cut the work
of each stage.

- The CLK evaluate arc picks among the single enabling paths and the
  precharge arc takes the all-on vector (design review DR-11). The pick
  runs only the CLK arcs and the data arcs with a choice, 9 s for
  otkeep_dor8_2 at tt_27 against 89 s with every arc, in two runs of that
  worker.
- Every deck of the characteriser, the pulse-width check and the hand
  check takes the corner's section of the kit's model library by its
  lines. ngspice reads every section of a file named by `.lib`, about 8 s
  a session.
- The history of each data slot but the first starts at the fall of CLK
  after the last one, so each data slot is shorter by a window and a gap.
  otkeep_dand4_1's first table transient at tt_27 fell from 219 to 188 ns.
- The characterisation workers start with the longest, those of
  otkeep_dor8_2, so that no long worker starts last. The char stage took
  922 s on 8 cores in a run at ea5e417, which started them corner by
  corner while other work shared the machine.
- The fault matrix reads the margins bench runs of the signoff stage
  rather than running the bench again in four trees of its own.
- The datasheet bench runs one cell and corner a worker, and its second
  opinion on the kit cell runs at tt_27 alone, where it is read.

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
     - over, 46.9 min before the signoff stage began, and past 60 min inside it
   * - CI, 8 cores
     - 30 min
     - 34.0 min, over
   * - one cell drawn in Magic
     - 20 s
     - the seven cells together in 5.0 s, the whole rebuild stage
   * - characterisation, all row cells, one corner, one core
     - 8 min
     - 15.0 min, over
   * - ORFS block, 8 cores
     - 8 min
     - 1.7 min, the whole block stage
   * - signoff run, 8 cores
     - 10 min
     - 14.0 min, over

The characterisation figure is the sum of the 35 worker times that the
8-core run printed, 4493 s, divided by the five corners. A corner takes
358 s for otkeep_dor8_2 and 210 s for otkeep_dand4_2 on average, against
120, 81, 78, 45 and 7 s for otkeep_dand4_1, otkeep_dor4_1, otkeep_dao21_1,
otkeep_dand2_1 and otkeep_ckdrv_4. The workers shared the 8 cores with
each other, so a worker alone would take less.

The 8-core run passes its budget by 4 minutes, and the signoff stage
passes its own by 4. The [[fault]] runs take 694 s of the signoff stage:
benches/margins.sp runs every instance, 37 with the drive-2 cells, for
1020 ns at the characteriser's largest step of 100 ps, and each of the
nine faults runs it at one or five corners. A larger step over the keeper
hold's quiet microsecond is the next step to try, with its figures
compared to those of this run. Each fault's runs are signoff's and are
not cut.

Nothing that signoff judges was cut.
