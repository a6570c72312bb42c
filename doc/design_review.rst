Design review
=============

The otkeep design review read the plan before any design work began. Each
of its findings below has its failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A finding marked open
names the step of the issue that will cover it, or the part that is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The rule-table reader takes bands from the tap cell, whose implants are
       reversed and which has no diffusion, and stops on every run.
     - blocks the release
     - Implant and diffusion bands come from the five logic cells only. The
       tap cell gives only nwell, hvtp, marker and rail extents.
     - tests/rules.test, rules-kit, which reads the kit's own GDS.
   * - DR-2
     - A 0.36 um nfet is clamped to 0.42 um by the gencell without an error,
       and no nfet_01v8 model exists below 0.42 um.
     - blocks the release
     - The circuit builder refuses any device under 0.42 um, and the drawing
       step compares every gencell's drawn width and length with the asked
       ones.
     - tests/circuit.test, circuit-keeper-width-041, -0419 and -042, and
       tests/gencell.test, gencell-clamp.
   * - DR-3
     - A 0.42 um keeper cannot be halved for the planted fault.
     - wrong result
     - Catalogue keepers are 0.84 um wide or more. A 0.42 um keeper stays
       accepted as an override.
     - tests/circuit.test, circuit-default-keepers, and the three
       keeper_halved [[fault]] entries of signoff/otkeep.toml, whose patch
       halves the catalogue's 0.84 um keepers to 0.42 um.
   * - DR-4
     - The ss model of a narrow hvt pfet is not monotonic in L between 0.38
       and 0.60 um, so a keeper sweep there finds a false limit.
     - wrong result
     - Keeper lengths of 0.65 um or more. The keeper study will first show
       that drain current falls with L.
     - tests/circuit.test, circuit-keeper-length-050, -0649 and -065. The
       keeper study is open.
   * - DR-5
     - The margin tests catch few of the nine planted faults, and nothing
       bounds the keeper.
     - blocks the release
     - The faults are planted exactly as named and each that passes is
       listed as a miss with its figure. The keeper study sizes the keeper.
     - The nine [[fault]] entries of signoff/otkeep.toml, and the fault
       matrix of all three patches against all three tests on the four
       central cells in doc/margins.rst, from `make faults` at 6fe2785.
       foot_removed fails the contention row of every cell, and the other
       eight entries are pending rows with their figures and reasons. The
       keeper study is open.
   * - DR-6
     - The contention ratio compares the Liberty with itself and passes or
       fails by rounding.
     - blocks the release
     - Liberty delays are the simulated value plus 1 ps, rounded up to a
       whole picosecond, as the library header states. The characteriser
       runs the evaluate arcs from the slowest legal history with the
       transient options of signoff's decks.
     - tests/char.test, char-round-below, char-round-above and
       char-round-whole, and the arcs check of `signoff run
       signoff/otkeep.toml` in `make test` at 3e8dab3, which passes at all
       five corners. The contention rows read the Liberty at full precision
       through benches/margins_post.tcl, tested in tests/margins.test, and
       give 0.9976 to 0.9984 at ss_n40 in doc/margins.rst from `make
       faults` at 6fe2785.
   * - DR-7
     - signoff does not re-simulate the minimum precharge pulse width.
     - wrong result
     - A second simulation from the worst history checks the width.
     - scripts/pulse.tcl, run as the pulse stage of `make test`. At
       3e8dab3 all 24 cases (four cells, ss_n40 and ss_125, three slews)
       are right at the Liberty width and wrong at 0.7 of it. Its reader
       and verdict are tested in tests/pulse.test, and the characteriser's
       search on known thresholds in tests/char.test.
   * - DR-8
     - OpenROAD removes otkeep_ckdrv_4 from the block as a buffer.
     - blocks the release
     - Every otkeep instance and the domino CLK net are set dont_touch, and
       make block fails when a master is missing.
     - block/keep.tcl and block/check.tcl in the block stage of `make
       test`, with tests/block/check.test. The routed check of `signoff
       run signoff/otkeep.toml` passes on that block in `make test` at
       3e8dab3.
   * - DR-9
     - CI does not fit 60 minutes on 2 cores.
     - blocks the release
     - One ngspice session per cell and corner (see the change below),
       seven loads per transient, and stage times printed by every run.
     - doc/budget.rst, with `make test` timed on 8 cores at b7db839 and
       under `taskset -c 0,1` at 32aa2b0, with the margins bench, the fault
       and the datasheet stages.
   * - DR-10
     - Characterising decode4 like a cell takes 16 to 50 core-hours a corner.
     - blocks the release
     - An extracted timing model from OpenSTA, with one arc per output class
       checked in ngspice.
     - Open. The macro is not built yet.

Changes to the plan
-------------------

The plan runs every cell of a corner in one ngspice session, so that the
models load once per corner. A probe with the characteriser's own deck,
not kept, ran one transient of the seven copies of otkeep_dand2_1 in
26.1 s in a deck that also held the other four cells, held still, and in
2.4 s in a deck of its own at tt_27. ngspice evaluates every device at
every time step whether its inputs move or not. The characteriser
therefore runs one session for each cell at each corner, and loads the
models 25 times instead of 5, about 3 minutes of one core in all. The
budget in doc/budget.rst holds with this change.

Second review
-------------

Four more cases came from a second reading of the plan and the
specification. All four concern parts that are not built yet. Each rule
below is part of that part's description, and each case is a row of
signoff/pending until its part is built and the case is shown by
simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Rule for the part
   * - 1
     - Data that falls after CLK rises discharges dyn, and X stays high
       until the next precharge, while no Liberty arc or Verilog check
       covers it.
     - The characteriser writes a setup constraint for falling data against
       CLK rise on every domino data pin at each corner, and the Verilog
       model carries the matching timing check.
   * - 2
     - A precharge at the minimum width leaves dyn barely above the
       inverter's trip point, and a legal charge-sharing sequence in the
       next evaluate then flips X.
     - The pulse-width bisection and its second simulation follow the short
       precharge with the worst charge-sharing sequence of each stack, and
       accept a width only where X stays below 25 % of VDD.
   * - 3
     - The decoder's extracted timing model carries no minimum CLK low
       time, and a heavily loaded Y output can make ANY latch high.
     - The macro's minimum CLK low width is simulated at each corner with Y
       at its heaviest load and written as min_pulse_width_low.
   * - 4
     - CI signs off only the row cells, so a decoder that fails LVS could
       ship.
     - Once the macro exists, make test builds it and runs
       signoff/decode4.toml too, and fails unless both runs pass.

Open risks
----------

The architecture names four risks to be probed by the first issue that
meets them. The table gives what has met each so far.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Risk
     - Status
   * - Gencell devices must share one diffusion strip.
     - Met by otkeep_dor4_1 and otkeep_dao21_1. Where the contacts of two
       neighbours must stand a contact spacing apart, as beside an elevated
       poly contact next to the foot device, their two diffusions stood
       0.05 um apart, and signoff's drc and lvs checks failed on both
       cells. The planner now bridges such a gap with diffusion of the
       strip's type. The drc and lvs items of the five central cells in
       `signoff run signoff/otkeep.toml` cover it. The contacts of the
       keeper (0.84 um) and the inverter's pfet (1.0 um) overlapped with
       different heights, and Magic found two contact areas too small for a
       cut in every domino cell while writing its GDS, which no check
       stopped. Contacts on a shared region now merge only where they span
       the same heights, the keeper is centred on the inverter's pfet, and
       otkeep::views fails on any Magic feedback. tests/feedback.test
       covers it, and every cell wrote with no feedback in `make test` at
       447b33c.
   * - The MASKHINTS bands must abut the kit's cells in every flip.
     - The abutment check of the same run passes for the five central
       cells.
   * - `signoff extract` must keep dyn and foot as nets that benches can
       probe.
     - The extracted netlists of both orientations of otkeep_dao21_1 keep
       dyn, foot and n1 by name, and the orientation bench of `make study`
       charges dyn through them.
   * - ORFS must keep our cells and the CLK net as drawn.
     - Met by the block. Three faults came out of its first runs. The
       flow's global_connect left the supplies of the dont_touch otkeep
       instances unconnected, and the routed check's LVS failed, so
       block/keep.tcl connects the supplies before it sets dont_touch.
       Clock tree synthesis stopped when it tried to cut the dont_touch net
       dclk, so it is given the port's net only. The router dropped an
       mcon on the li1 of otkeep_dao21_1's X pin half over the cell's own
       mcon, which the LEF did not show, and both DRC decks of the routed
       check failed, so the LEF now carries the cell's mcon cuts as
       obstructions. The routed check passes with all three fixes.
