Orientation study
=================

The pull-down network of otkeep_dao21_1 (X = CLK & (A1 & A2 | B1)) is drawn
as one unbroken diffusion strip. Every node of its graph has an even number
of transistors, so the strip can start and end at foot, with dyn once in the
middle, or at dyn, with dyn at both ends. Following the OAI example of "Layout Design of Simple
Gates", section "CMOS gate layout guidelines", the generator puts the node
with the fewest transistor capacitances on the output, here dyn. This study
measures the capacitance of dyn in both orientations and checks the
difference against a hand calculation.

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

The flip is drawn with ``otkeep::cell dao21 -drive 1 -orient flip`` and is
never a library cell. ``make study`` draws both cells, extracts them with
``signoff extract signoff/study.toml`` and runs the bench and the hand
calculation. ``make study-test``, which ``make test`` runs, adds the tests
below.

Bench
-----

benches/orientation.sp simulates both extracted cells in one ngspice session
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
   * - A1, A2, B1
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

The node n1 floats in both orientations.

dyn is an internal net of the extracted netlist. studies/orientation.tcl
copies each netlist from build/extracted into its run folder,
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

Everything else on dyn is the same device in both cells: the precharge and
keeper drains, the inverter gate and the overlap of the two pull-down nfets
that touch dyn. The difference C(flip) - C(chosen) is therefore the
difference of the pull-down junctions on dyn plus the difference of the
extracted wire capacitance on dyn, the sum of the Cw lines that touch dyn.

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
half of it, 0.96 um. Both orientations have two gate edges of 0.65 um on
dyn, so the gate-edge term and the permod choice change the absolute junction
capacitance but not the difference.

The simulated difference must lie within 10% of the hand difference. A
factor of 2, or a missing junction or wire term, each near half of the
difference, falls outside that band.

Results
-------

The figures below come from ``make reports``, which ran
``tclsh studies/orientation.tcl --out build/study/orientation.txt`` at commit
108b2f2 and copied the report to reports/orientation.txt.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Orientation
     - dyn regions
     - C of dyn, simulated
     - Pull-down junctions, hand
     - Of which gate edge
     - Wire on dyn, extracted
   * - chosen
     - 1
     - 4.1145 fF
     - 0.4071 fF
     - 0.1893 fF
     - 1.2212 fF
   * - flip
     - 2
     - 4.5802 fF
     - 0.6444 fF
     - 0.1893 fF
     - 1.4510 fF

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - C(flip) - C(chosen)
     - Value
   * - simulated
     - 0.4657 fF
   * - hand, junctions
     - 0.2374 fF
   * - hand, wire
     - 0.2298 fF
   * - hand, total
     - 0.4671 fF
   * - simulated over hand
     - 0.9969

The flip has 0.47 fF, or 11%, more capacitance on dyn than the chosen
orientation. The simulated difference is 0.997 times the hand calculation.

Tests
-----

tests/study/orientation.test reads build/study/orientation.txt and asserts
that the chosen orientation has the smaller capacitance, that the cell with
fewer dyn regions in reports/junctions.txt is the one with the smaller
capacitance, that the simulated difference is within 10% of the hand
difference, and that every number of reports/orientation.txt past its first
line is within 0.5% of the fresh report. The checks also run on made-up
reports in tests/cases (orientation_*.txt), which cover ratios just inside and
just outside the band on both sides, the orientations' values in both orders,
the sections in both orders, a missing section, a garbled number, a loosened
band and numbers 0.51% above and below the committed ones. The run named
above passed all 19 tests.

Not covered
-----------

The study covers dao21_1 only, at tt_27 only. The doa22_1 half of the study
is not built yet.
