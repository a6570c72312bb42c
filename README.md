# otkeep

otkeep is a library of footed domino standard cells with keepers for the
sky130A process. Tcl procedures running in Magic 8.3 generate every cell on
the 2.72 um unithd rows of sky130_fd_sc_hd, so that the cells abut the kit's
cells in both orientations. A tiled 4-to-16 one-hot decoder macro with an
any-hit flag will be built from them. The library is specified from -40 C to
125 C.

A domino cell precharges its dynamic node while CLK is low and evaluates its
pull-down network when CLK rises. A static inverter drives the output X, and
a weak keeper pfet holds the dynamic node while X is low. Data inputs must be
low or stable during evaluate and may only rise.

## Cells

| cell | function of X | sites | area (um2) | nearest kit cell | its area (um2) |
|---|---|---|---|---|---|
| otkeep_dand2_1 | CLK & A & B | 8 | 10.01 | and2_1 | 6.256 |
| otkeep_dand4_1 | CLK & A & B & C & D | 10 | 12.512 | and4_1 | 8.7584 |
| otkeep_dor4_1 | CLK & (A \| B \| C \| D) | 11 | 13.763 | or4_1 | 7.5072 |
| otkeep_dao21_1 | CLK & (A1 & A2 \| B1) | 10 | 12.512 | a21o_1 | 7.5072 |
| otkeep_ckdrv_4 | A | 8 | 10.01 | clkbuf_4 | 7.5072 |

The areas are the `area_um2` figures that `signoff run signoff/otkeep.toml`
prints in `make test`. The other cells of the first release are listed in
signoff/pending until they are drawn.

## Pull-down order

The pull-down network of each domino cell is drawn in the order that
tcl/euler.tcl chooses, following "Layout of complex gates" in the reference
"Layout Design of Simple Gates". The network becomes a multigraph whose
vertices are dyn, foot and the internal nodes and whose edges are the
transistors, with each series stack taken as written and reversed. Every
cover of its edges by the fewest trails is enumerated, and each trail is
one unbroken diffusion strip. Among them the procedure takes the fewest
diffusion regions on dyn, then a foot region at the right end of the last
strip, where the foot device joins, then the input names in order from left
to right.

reports/junctions.txt lists each cell's breaks, dyn and foot regions and
strip order, in both orientations where the pull-down has two. The
orientation study in doc/orientation.rst compares the dyn capacitance of
otkeep_dao21_1 with its rejected orientation.

Nets with more than one region are joined by a met1 trunk over the n row
or by a li trunk in the channel row between the diffusions. foot always
takes the met1 trunk, because the region beside the foot device cannot
rise past the CLK contact. A pull-down that needs a third trunk, such as
that of otkeep_doa22_1, is refused until the template can draw it.

## Tools

The flow needs these tools on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| Magic 8.3 | draws the cells with the kit's device generators and writes GDS and LEF |
| ngspice | the orientation study, and simulation through `signoff` |
| KLayout Python module | reads the kit's GDS for the rule table |
| tclsh with tcltest | the generator's unit tests |
| sky130A under `PDK_ROOT` | the process kit |

`make setup` installs the Debian packages that the flow uses (tcl, tcllib,
rsync) and stops with a message when one of the other tools is missing. It
does nothing on a second run.

## Commands

| command | result |
|---|---|
| `make` | set-up, then every cell drawn with its GDS in build/gds and its LEF and schematic in lef/ and cells/ |
| `make test` | set-up, unit tests, a rebuild of every cell from source into build/, the orientation study, and `signoff run signoff/otkeep.toml`; it prints signoff/pending and the wall time of each stage, and fails when the unit tests, the study's tests or `signoff` fail |
| `make rules` | reads the kit's cells again and rewrites tcl/rules.tcl |
| `make study` | draws otkeep_dao21_1 in both orientations under build/study, extracts them and runs the orientation bench |
| `make study-test` | the study, then its tests in tests/study |
| `make reports` | runs the study and rewrites reports/junctions.txt and reports/orientation.txt |

## Drawing a cell in Magic

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc otkeep.tcl
otkeep::cell dand2 -drive 1 -keeper 0.84/0.65
otkeep::views dand2_1
```

`otkeep::cell` builds the circuit from the catalogue, refuses a bad cell,
drive or size before anything is drawn, and draws the cell. `-keeper W/L`
overrides the keeper size in um. `-orient flip` draws the rejected
orientation of the pull-down under the name with the suffix `_flip`, for
the orientation study only. No device may be narrower than 0.42 um and
no keeper shorter than 0.65 um. `otkeep::views` writes the GDS under
build/gds and the LEF and the schematic under the project root, or under the
folder that `-out` names.

## Sign-off

signoff/otkeep.toml lists the drawn cells and includes the specification's
limits in signoff/otkeep.limits.toml, an unedited copy of the locked file.
signoff/pending lists every check, limit row, cell and planned fault that is
not met or not built yet, each with its reason. `make test` prints the list.
No release is made while it holds a row.

## Repository

| path | contents |
|---|---|
| otkeep.tcl | entry point, sources tcl/ into namespace otkeep |
| tcl/ | catalogue, circuit builder, Euler procedure, placement, routing, Magic drawing, views, and rules.tcl (generated) |
| scripts/ | the rule-table reader, the cell build run by Magic, the junction report, the orientation study's runner, set-up and stage timing |
| cells/, lef/, verilog/ | committed schematics, LEF abstracts and Verilog models |
| signoff/ | sign-off configuration, locked limits, the pending list, and study.toml, which lists the study's cells for `signoff extract` and is never signed off |
| benches/ | the orientation bench |
| reports/ | generated reports, each naming the command and commit that made it |
| doc/ | design review table and the orientation study |
| tests/ | tcltest suites, cases and fixtures; tests/study holds the study's suite, run by `make study-test` |

build/ holds GDS, logs and sign-off runs and is never committed.
