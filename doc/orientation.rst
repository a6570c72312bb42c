Orientation study
=================

The pull-down networks of otkeep_dao21_1 (X = CLK & (A1 & A2 | B1)) and
otkeep_doa22_1 (X = CLK & (A1 | A2) & (B1 | B2)) are each drawn as one
unbroken diffusion strip. Every node of either graph has an even number of
transistors, so the strip can start and end at foot, with dyn once in the
middle, or at dyn, with dyn at both ends. Following the OAI example of "Layout Design of Simple
Gates", section "CMOS gate layout guidelines", the generator puts the node
with the fewest transistor capacitances on the output, here dyn. This study
measures the capacitance of dyn in both orientations of both cells and
checks each difference against a hand calculation.

Orientations
------------

.. list-table::
   :header-rows: 1
   :widths: 12 22 32 10 24

   * - Orientation
     - Cell
     - Strip
     - dyn regions
     - Foot nfet
   * - chosen
     - otkeep_dao21_1
     - foot A1 n1 A2 dyn B1 foot
     - 1
     - shares the right-hand foot region
   * - flip
     - otkeep_dao21_1_flip
     - dyn A1 n1 A2 foot B1 dyn
     - 2
     - on its own diffusion, joined by met1
   * - chosen
     - otkeep_doa22_1
     - foot A1 n1 B1 dyn B2 n1 A2 foot
     - 1
     - shares the right-hand foot region
   * - flip
     - otkeep_doa22_1_flip
     - dyn A1 n1 B1 foot B2 n1 A2 dyn
     - 2
     - on its own diffusion, joined by met1

Both orientations of otkeep_doa22_1 join three nets across the strip. In
the chosen one foot takes the met1 trunk over the n row, n1 the li trunk in
the channel row, and dyn climbs in met1 from its one region past n1's
trunk. In the flip dyn takes the li trunk over its two end regions and n1
climbs to the met1 track at y = 1.19 um.

Each flip is drawn with ``otkeep::cell BASE -drive 1 -orient flip`` and is
never a library cell. ``make study`` draws the four cells, extracts them
with ``signoff extract signoff/study.toml`` and runs the bench and the hand
calculations. ``make study-test``, which ``make test`` runs, adds the tests
below.

Bench
-----

benches/orientation.sp simulates the four extracted cells in one ngspice session
at tt_27 (process tt, VDD 1.80 V, 27 C), with the models of section tt of
libs.tech/combined/sky130.lib.spice. A 1 uA current source charges dyn from
0 V, and the capacitance is the charge delivered between 10% and 90% of VDD
divided by that swing, C = I (t90 - t10) / (0.8 VDD).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Node
     - State
     - Reason
   * - CLK
     - VDD
     - The precharge pfet is off and the foot nfet holds foot at VGND.
   * - A1, A2, B1, B2
     - 0 V
     - The pull-down is off, so the source charges dyn alone.
   * - X
     - VDD, ideal source
     - The keeper stays off and the inverter's Miller coupling to X is a
       fixed capacitance.
   * - dyn
     - 0 V at the start
     - With every device off, dyn would otherwise settle where leakage
       balances.

The internal nodes float in every cell.

dyn is an internal net of the extracted netlist. studies/orientation.tcl
checks that the bench puts each cell on its own dyn node, copies each netlist from build/extracted into its run folder,
build/study/orientation, adds dyn as the last port, and runs ngspice in batch
mode there. The start-up file and the transient options are those of the
decks that signoff writes: one thread, ``ngbehavior=hsa``, gear integration,
KLU, reltol 1e-3 and abstol a thousandth of the charging current. The
transient runs 30 ns with a 5 ps step limit. The script stops with an error on
a missing netlist, an ngspice error or anything on its stderr, a failed or
missing measure, a second analysis, or any line of the netlist or the log
that it cannot read.

Hand calculation
----------------

Everything else on dyn is the same device in both orientations of a cell: the precharge and
keeper drains, the inverter gate and the overlap of the two pull-down nfets
that touch dyn. The difference C(flip) - C(chosen) is therefore the
difference of the pull-down junctions on dyn plus the difference of the
extracted wire capacitance on dyn, the sum of the Cw lines that touch dyn. The hand calculation treats that
wire capacitance as grounded, although part of it couples to the floating
n1, 0.13 fF in the chosen otkeep_doa22_1 and 0.18 fF in its flip.

For each pull-down nfet terminal on dyn the script takes the area and
perimeter from ad and pd or as and ps, as the terminal order of the device
says. The junction parameters of sky130_fd_pr__nfet_01v8 (cjs, mjs, pbs and
their sidewall and gate-edge counterparts, tcj, tpb, tnom, permod, dwj and xw)
are printed by showmod in the same ngspice run, for an nfet of the
pull-down's size that the bench adds with all terminals grounded. Every bin of
nshort_model in libs.tech/combined/continuous/models_fet.spice carries the
same junction parameters. Capacitances and built-in potentials
are moved from tnom = 30 C to 27 C as BSIM4 does. The charge of each term is
the BSIM4 depletion charge between the two bias points, divided by the swing.

The model sets permod = 1, so BSIM4 takes pd and ps to include the gate
edge. The sidewall term therefore uses P - W at cjsws, and a gate-edge term of
W at cjswgs is added for every terminal. Magic's extracted perimeters do
include the gate edge. The middle dyn region of the chosen cell, 0.31 um by
0.65 um, has an outline of 1.92 um, and each of its two terminals carries
half of it, 0.96 um. The dyn junctions of otkeep_doa22_1 have the same
sizes as those of otkeep_dao21_1 in each orientation, so the two cells'
hand differences differ only in their wire terms. Both orientations have two gate edges of 0.65 um on
dyn, so the gate-edge term and the permod choice change the absolute junction
capacitance but not the difference.

The simulated difference must lie within 10% of the hand difference. A
factor of 2, or a missing junction or wire term, each near half of the
difference, falls outside that band.

Results
-------

The figures below come from ``make reports``, which ran
``tclsh studies/orientation.tcl --out build/study/orientation.txt`` at commit
973dbdc and copied the report to reports/orientation.txt.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 16 16 12 14

   * - Cell
     - Orientation
     - dyn regions
     - C of dyn, simulated
     - Pull-down junctions, hand
     - Of which gate edge
     - Wire on dyn, extracted
   * - otkeep_dao21_1
     - chosen
     - 1
     - 4.1145 fF
     - 0.4071 fF
     - 0.1893 fF
     - 1.2212 fF
   * - otkeep_dao21_1
     - flip
     - 2
     - 4.5802 fF
     - 0.6444 fF
     - 0.1893 fF
     - 1.4510 fF
   * - otkeep_doa22_1
     - chosen
     - 1
     - 4.2054 fF
     - 0.4071 fF
     - 0.1893 fF
     - 1.3182 fF
   * - otkeep_doa22_1
     - flip
     - 2
     - 4.6952 fF
     - 0.6444 fF
     - 0.1893 fF
     - 1.5770 fF

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - C(flip) - C(chosen)
     - otkeep_dao21_1
     - otkeep_doa22_1
   * - simulated
     - 0.4657 fF
     - 0.4897 fF
   * - hand, junctions
     - 0.2374 fF
     - 0.2374 fF
   * - hand, wire
     - 0.2298 fF
     - 0.2588 fF
   * - hand, total
     - 0.4671 fF
     - 0.4961 fF
   * - simulated over hand
     - 0.9969
     - 0.9871

The flip of otkeep_dao21_1 has 0.47 fF, or 11%, more capacitance on dyn
than the chosen orientation, and that of otkeep_doa22_1 0.49 fF, or 12%,
more. The simulated differences are 0.997 and 0.987 times the hand
calculations.

Tests
-----

tests/study/orientation.test reads build/study/orientation.txt and asserts,
for each cell, that the chosen orientation has the smaller capacitance,
that the orientation with fewer dyn regions in reports/junctions.txt is the
one with the smaller capacitance, that the simulated difference is within
10% of the hand difference, and that every number of
reports/orientation.txt past its first line is within 0.5% of the fresh
report. The checks also run on made-up reports in tests/cases
(orientation_*.txt), which cover ratios just inside and just outside the
band on both sides, the orientations' values in both orders and equal, the
sections and the cells in both orders, a missing section, a missing or
extra cell, a section naming the wrong cell, junction counts reversed or
equal, a garbled number, a loosened band and numbers 0.51% above and below
the committed ones. The 37 tests passed on the report of that run.

Not covered
-----------

The study runs at tt_27 only. Only the difference between the orientations
is checked against a hand calculation, not the absolute capacitance of dyn.
