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
       halves every keeper at the same length, 0.84 um to 0.42 um and
       1.0 um to 0.5 um in the catalogue.
   * - DR-4
     - The ss model of a narrow hvt pfet is not monotonic in L between 0.38
       and 0.60 um, so a keeper sweep there finds a false limit.
     - wrong result
     - Keeper lengths of 0.65 um or more. The keeper study first shows
       that drain current falls with L.
     - tests/circuit.test, circuit-keeper-length-050, -0649 and -065, and
       the current table of doc/keeper.rst, whose run fails unless the
       current falls with L at every corner in each form and width.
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
       keeper study in doc/keeper.rst sizes the keeper.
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
     - checks/widths_setups.tcl, run as the pulse stage of `make test`. On the
       Liberty of a94dabb all 24 cases (four cells, ss_n40 and ss_125,
       three slews) are right at the Liberty width and wrong at 0.7 of it,
       under the definition of DR-14. Its reader and verdict are tested in
       tests/pulse.test, and the characteriser's search on known thresholds
       in tests/char.test.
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
     - doc/budget.rst, with `make test` timed on 8 cores at 91af2f6 and
       under `taskset -c 0,1` at 003bb7c, with the margins bench, the fault
       and datasheet stages, and the setup search.
   * - DR-10
     - Characterising decode4 like a cell takes 16 to 50 core-hours a corner.
     - blocks the release
     - An extracted timing model from OpenSTA, with one arc per output class
       checked in ngspice.
     - Open. The macro is not built yet.

Review of the input timing, fingers and sizing changes
------------------------------------------------------

A later review read the changes to the plan for the falling-data setup,
the minimum CLK-low width under charge sharing and the drive-2 cells. Its
findings follow in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - The characteriser tries every enabling vector as a side state, 255
       for an eight-input OR, and the char stage would not fit the budget.
     - blocks the release
     - Evaluate arcs pick among the minimal enabling vectors, and the
       precharge arc takes the all-on vector.
     - tests/char.test, char-clock-sides-* with the candidate lists of
       dor8_2 and dao21_1, char-pick-sides-*, and char-pick-reduced-dor4, which feeds
       the delays of a full pick of dor4_1 at tt_27
       (tests/cases/char_full_pick_dor4_1.txt) to both lists and finds the
       same side state on all six arcs. The evaluate single paths of an OR
       tie within 0.1 fs, and in a probe run, not kept, a live reduced pick
       chose B where the full pick had chosen C, while no delay of the
       Liberty moved by more than 0.09 ps. The runs of doc/budget.rst give
       the char stage on 8 and on 2 cores.
   * - DR-12
     - A setup of falling data searched alone, about -0.20 ns for B1 of
       dao21_1 at ss_125, still lets a legal rise of A2 in the same
       evaluate latch X.
     - blocks the release
     - The setup search opens every other stack at CLK's rise in the same
       evaluate, tries every side state, and writes no setup below 0.
     - tests/char.test, char-setup-* and char-stacks-*. Every side state of
       every data pin is right at a lead of 0 at every slew and all five
       corners, so every setup of lib/ at a94dabb is 0. checks/widths_setups.tcl
       simulates the setups of dand4_1 and dao21_1 again at ss_n40 and
       ss_125. On the Liberty of a94dabb all 126 points are right at 0 for
       every side state, and each is wrong when the pin falls 1 ns after
       CLK's rise has ended. A lead 30 % short of 0 does not exist. The
       arcs check of signoff notes that it does not simulate these setups.
   * - DR-13
     - Icarus Verilog 13.0 ignores timing checks, so a `$setup` alone sets
       no X.
     - wrong behaviour
     - The limit goes into the specify block as `$setup` and into
       parameters that a behavioural check in the model body reads.
     - tests/verilog.test runs each domino model in iverilog with limits
       from a test Liberty, with data falling 1 ps inside and 1 ps outside
       the limit and after X has risen. tests/specify.test covers the
       generated regions. The logic and liberty checks of signoff pass on
       the models of a94dabb, whose limits are all 0.
   * - DR-14
     - The minimum CLK-low width was the cell's own output fall less a
       setup-like margin, because the inputs fell one precharge delay
       after CLK.
     - wrong result
     - The inputs fall at CLK's fall, and a width is accepted only when the
       enabling evaluate and each stack's charge-sharing evaluate after it
       are right.
     - tests/char.test, char-enabling-* and char-kept-*, the widths of
       lib/ at a94dabb in the table below, and checks/widths_setups.tcl on that
       Liberty, as DR-7 gives.
   * - DR-15
     - The trail-cover enumeration stops at ten transistors, and dor8_2 has
       sixteen pull-down fingers.
     - blocks the release
     - The enumeration is bounded by edge classes.
     - tests/euler.test, euler-ten-classes and euler-fingers-*: one dyn
       region for dand4_2 chosen and two flipped, eight and nine for
       dor8_2, a two-finger five-stack of ten classes, and the refusal of
       eleven classes and of a finger count outside the catalogue. Both
       cells are drawn as picked and pass the drc and lvs checks of
       signoff, and reports/junctions.txt gives them.
   * - DR-16
     - The keeper's gate loads X. On the extracted dand4_1 at tt_27 and
       5 fF the 0.84/0.65 um keeper cost 31% of the data-to-X delay in a
       probe, and a keeper made weak by length was slower still.
     - cost
     - The keeper study draws a split keeper, a 0.15 um pfet gated by X in
       series with a pfet of length L gated by VGND, beside the single
       pfet, and takes for each cell the least delay penalty whose noise
       hold stays within the library's bounds, spending a site only where
       it buys 10% of delay. The split form cut the penalty in every cell
       but took one site more than the single form of the same size, and
       the fastest split keeper was only 9.2 to 9.9% faster than the best
       single keeper on fewer sites. Every cell therefore keeps a single
       keeper. dand4_1 takes 0.84/0.8 um, and dand4_2 and dor8_2 take
       1.0/0.65 um, one site narrower than 0.84/0.65 um, whose 3 to 4%
       less delay does not buy that site.
     - The delay-penalty and noise-hold tables of doc/keeper.rst, from
       `make keeper` at 1deada3, and tests/keeper.test for the
       choice rule.
   * - DR-17
     - If the catalogue gave a cell the split form, `-keeper 0.42/1.0`
       would name two strengths, and a datasheet giving the keeper as W/L
       would state a strength that is not the keeper's.
     - wrong figure in a view
     - `-keeper W/L` always means the single pfet and `-keeper split:W/L`
       the split form. The catalogue entry carries the form, and each
       datasheet gives the form and the keeper's measured current at
       ss_n40 and ff_125.
     - tests/circuit.test, circuit-keeper-single, -split, -single-spelled,
       -unknown-form and -split-malformed, tests/datasheets.test,
       datasheets-keeper-probe, -section and -missing, and the current
       table of doc/keeper.rst. There the split 0.84/0.65 um keeper sources
       0.75 to 0.85 of the single keeper's current over the six cells, the
       five corners and both levels of dyn, against 0.72 to 0.77 in the
       probe of the plan.
   * - DR-18
     - Two of three noise-hold faults cannot fail by physics. The foot
       conducts through the whole evaluate in which the noise acts, and on
       dor4_1 a halved keeper stays far inside the bound.
     - cost, and pending rows known before any run
     - The faults name their rows before any run. keeper_removed_noise_hold
       fails the row noise_droop_dor4_1 and keeper_halved_noise_hold the
       row noise_droop_dor8_2, and no foot fault is planted on the noise
       hold.
     - The faults check of `signoff run signoff/otkeep.toml` in `make test`
       at 818d65d, and the fault matrix of doc/keeper.rst.
   * - DR-19
     - The twelve noise-hold [[goal]] entries named bench figures, which
       signoff's goals check never reads, so each ended with "this run
       measured no figure" and stood open under a 'tool:' row of
       signoff/pending.
     - blocks the release
     - The bounds stand only as the library's own spec rows
       noise_droop_CELL and noise_xpeak_CELL of signoff/otkeep.toml. The
       goals and their pending row are removed, and signoff's goals check
       has nothing to judge.
     - The spec check of `signoff run signoff/otkeep.toml` in `.ci/run` at
       108b2f2, which judged both rows of every drawn domino cell at every
       corner, and the faults keeper_removed_noise_hold and
       keeper_halved_noise_hold of the same run.
   * - DR-22
     - The on-grid met1 tracks over the n row at y = 0.51 and 0.85 um lie
       0.005 and 0.055 um from the foot trunk at 0.585 to 0.725 um, under
       the met1 spacing of 0.14 um, so a third joined net cannot take a
       track there.
     - blocks otkeep_doa22_1
     - The third net takes a met1 track in the channel row on the grid
       line at y = 1.19 um. In the chosen orientation of otkeep_doa22_1
       dyn's met1 riser from a li channel trunk would cross n1 on that
       track, and n1 on the channel trunk leaves dyn no li path, so the
       template assigns the tracks by a search rather than net by net. dyn
       takes the high track and climbs in met1 from the top of its n strip
       through n1's channel trunk, and the foot trunk runs near the VGND
       rail. In the flip n1 climbs to the high track under dyn's channel
       trunk. A pull-down that needs a fourth track is refused before
       anything is drawn.
     - The drc, lvs and abutment checks of `signoff run
       signoff/otkeep.toml` in `.ci/run` at ad8ac4d for the chosen
       orientation, and those of `signoff run signoff/study.toml` in `make
       study` for both orientations, in the study stage of the runs that
       doc/budget.rst records.
       tests/plan.test, plan-trunks-* and plan-doa22-*, and
       tests/feedback.test, feedback-fourth-trunk and feedback-unchanged,
       which draws every cell and finds its GDS, LEF and schematic as
       committed.
   * - DR-25
     - The keeper-hold instances started from a DC point with CLK and every
       input high, so that the foot was discharged when the hold began. For
       the OR cells that is the mildest legal history, and signoff read
       0.0025 % of VDD on dor8_2 at ff_125.
     - wrong result in a specification figure
     - The hold starts from each cell's worst legal history (DR-26), with a
       clock and a held-input source of its own. The charge-sharing and
       contention instances keep their histories.
     - The spec check of `signoff run signoff/otkeep.toml` in `.ci/run` at
       22b6067, which read 3.30 % on dor8_2 at ff_125, and the fault
       matrix of doc/margins.rst from the same run.
   * - DR-26
     - Two histories do not bound the hold. With one input of dor8_2 held
       the foot floats higher than with all of them, and in an AND stack
       the inputs below the top, falling last, drive the stack negative.
     - wrong result in a specification figure
     - The history is fixed per cell by physics. A DC precharge holds the
       inputs below the tops of the stacks high where the pull-down has a
       stack, and each single input in turn in an OR of single devices,
       and they fall 0.3 ns before CLK rises. dao21_1 holds A1, the input
       below A2, the top of its stack. The first reading of the rule held
       B1, its single device, and the sweep refuted it (A1 0.044 % against
       B1 0.0015 % with the keeper).
     - tests/history, after the sweep of studies/hold_history.tcl at
       ff_125 in `.ci/run` at 22b6067, and reports/hold_history.txt. One
       case is a listed miss, otkeep_dor4_1 as drawn, whose droop from
       any history is under 0.003 %.
   * - DR-27
     - With the foot removed, a held input fights the precharge device, and
       an incomplete precharge would read as keeper droop.
     - wrong result in the fault matrix
     - dyn as CLK starts to rise is a figure of its own with the library's
       rows precharge_CELL, at least 99 % of VDD at every corner. The
       droop still counts from VDD. The fault foot_removed_precharge runs
       the foot removed against precharge_dor8_2, and the fault matrix
       says where only the precharge row fails.
     - The spec and faults checks of `signoff run signoff/otkeep.toml` in
       `.ci/run` at 22b6067, where foot_removed_precharge is caught, and
       the fault matrix of doc/margins.rst from the same run.
   * - DR-28
     - The CLK evaluate arc tried only the minimal enabling vectors, and
       every pick ran at the slowest slew. On the first characterisation
       of the new cells the arcs check of `signoff run` found
       otkeep_dao22_1's CLK rise at tt_27 5.3% slower than the table with
       A1, A2 and B1 high, where B1 opens the B stack onto dyn, and
       otkeep_doa22_1's A1 and A2 rise at ss_n40 5.5% slower with B1 high
       alone than with B1 and B2 high, the state that the pick had taken
       at 1.5 ns by 0.2%.
     - wrong Liberty
     - The CLK evaluate arc tries the single paths, each an enabling
       vector that holds one minimal path alone, which may open the tops
       of other stacks. An OR keeps its minimal paths, so DR-11's count
       stands.
     - tests/char.test, char-clock-sides-dao21, -dao22 and -doa22 and
       char-single-paths-all-on. The arcs check of
       `signoff run signoff/otkeep.toml --only arcs` on the Liberty of
       973dbdc passed 1121 of 1121 items, and so did the arcs check of
       `.ci/run` at ad8ac4d. Of the cells drawn before, the new pick moved
       only the tables of otkeep_dor4_1 and otkeep_dor8_2, no delay by more
       than 1 ps at any corner.
   * - DR-29
     - The width search dropped every input at CLK's fall. Inputs falling
       later, as the setup allowed, left dyn low: dor4_1 at ss_n40 gave 1.
     - wrong Liberty
     - The search adds every setup side state, its inputs falling at their
       setups.
     - checks/widths_setups.tcl
   * - DR-30
     - Setups moved one pin alone. Eight dor8_2 inputs falling together at
       setup 0 discharged dyn at ff_125.
     - wrong Liberty
     - Inputs low in a stack also fall together, and that lead binds each.
     - checks/widths_setups.tcl at ff_125
   * - DR-31
     - Evaluate arcs started only from inputs falling 0.3 ns before CLK.
       Low through the precharge, dor8_2 at ss_n40 took 1.5% past its
       Liberty.
     - wrong Liberty
     - Each table point takes the slower of both histories.
     - contention rows at ss_n40
   * - DR-32
     - Inputs dropped 0.3 ns after CLK's fall and raised again left
       dand4_2 at ss_125 needing 1.07 times its width.
     - wrong Liberty
     - The width search adds each raising stack with every input dropped
       at six delays.
     - checks/widths_setups.tcl
   * - DR-33
     - One side state, picked at the fastest slew, set every point. At
       ss_n40 and 1.5 ns dor8_2 with every input high ran 0.3% past.
     - wrong Liberty
     - Each point takes the slowest candidate, all-on included.
     - contention rows at ss_n40
   * - DR-34
     - Six fixed delays missed the peak width of dropped inputs. dand4_2
       at ss_n40 and 1.5 ns, its inputs falling 1.05 ns after CLK, left
       dyn at 61.6 %.
     - wrong Liberty
     - A sweep of the delays sets the width.
     - checks/widths_setups.tcl

The second review's case 2, as it stood before the fix, was run once in a
probe deck, not kept: otkeep_dand4_1 at ss_n40, every input high in the
previous evaluate, CLK low for the width of lib/ at 25f97f8, the inputs
falling at CLK's fall, and A, B and C rising at CLK's rise with D low. At
the lightest table load the peak of X in the evaluate was 26, 11 and 11 mV
at the CLK slews 0.01, 0.122 and 1.5 ns. At the heaviest load X had not
fallen when CLK rose (0.75, 0.81 and 0.99 V). At the two faster slews it
then fell to 48 mV, but at 1.5 ns it stayed between 0.47 and 0.99 V, 29 to
62 % of VDD, for about 30 ns, with dyn between 0.86 and 0.94 V, and fell
only about 45 ns after CLK rose. With the heaviest load the keeper is still
off when the stack opens, because X has not fallen.

The table gives the minimum CLK-low width before and after DR-14, in ps,
for the CLK slews 0.01, 0.122 and 1.5 ns. The earlier widths are those of
lib/ at 25f97f8 and the new ones those of lib/ at a94dabb, both written by
`tclsh char/characterise.tcl`. In every cell, at every corner and slew of
that run, a charge-sharing evaluate sets the new width and the enabling
evaluate is right at every width tried. The stack that sets it is A with B
low in dand2_1, A, B and C with D low in dand4_1, A2 with A1 and B1 low in
dao21_1, and in dor4_1, which has no internal node, the evaluate with every
input low. At ff_n40 and ff_125 a second stack of dand2_1, dand4_1 or
dao21_1 is wrong at the same trial at some slews. The widths of dand4_1 at
ss_n40 grew, for the reason of the case above.

.. list-table::
   :header-rows: 1
   :widths: 20 12 34 34

   * - Cell
     - Corner
     - Before
     - After
   * - dand2_1
     - tt_27
     - 1006, 989, 1436
     - 162, 269, 1006
   * - dand4_1
     - tt_27
     - 1039, 1023, 1413
     - 296, 376, 1167
   * - dor4_1
     - tt_27
     - 1101, 1095, 1704
     - 176, 269, 1046
   * - dao21_1
     - tt_27
     - 1157, 1145, 1715
     - 189, 283, 1073
   * - dand2_1
     - ss_n40
     - 1497, 1464, 2061
     - 376, 510, 2037
   * - dand4_1
     - ss_n40
     - 1575, 1547, 2189
     - 1662, 1729, 2653
   * - dor4_1
     - ss_n40
     - 1637, 1609, 2206
     - 363, 497, 2064
   * - dao21_1
     - ss_n40
     - 1715, 1687, 2234
     - 417, 551, 2091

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
specification. Each rule below is part of that part's description. Cases
1 and 2 are built, as DR-12 and DR-14 above describe. Cases 3 and 4
concern the decoder macro, which is not built yet, and each is a row of
signoff/pending until the macro is built and the case is shown by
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
