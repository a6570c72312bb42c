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
| otkeep_ckdrv_4 | A | 8 | 10.01 | clkbuf_4 | 7.5072 |

The areas are the `area_um2` figures that `signoff run signoff/otkeep.toml`
prints in `make test`. The other cells of the first release are listed in
signoff/pending until they are drawn.

## Tools

The flow needs these tools on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| Magic 8.3 | draws the cells with the kit's device generators and writes GDS and LEF |
| ngspice | simulation, through `signoff` for now |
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
| `make test` | set-up, unit tests, a rebuild of every cell from source into build/, and `signoff run signoff/otkeep.toml`; it prints signoff/pending and the wall time of each stage, and fails when the unit tests or `signoff` fail |
| `make rules` | reads the kit's cells again and rewrites tcl/rules.tcl |

## Drawing a cell in Magic

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc otkeep.tcl
otkeep::cell dand2 -drive 1 -keeper 0.84/0.65
otkeep::views dand2_1
```

`otkeep::cell` builds the circuit from the catalogue, refuses a bad cell,
drive or size before anything is drawn, and draws the cell. `-keeper W/L`
overrides the keeper size in um. No device may be narrower than 0.42 um and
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
| tcl/ | catalogue, circuit builder, placement, routing, Magic drawing, views, and rules.tcl (generated) |
| scripts/ | the rule-table reader, the cell build run by Magic, set-up and stage timing |
| cells/, lef/, verilog/ | committed schematics, LEF abstracts and Verilog models |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table |
| tests/ | tcltest suites, cases and fixtures |

build/ holds GDS, logs and sign-off runs and is never committed.
