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
| otkeep_dand2_1 | CLK & A & B | 9 | 11.261 | and2_1 | 6.256 |
| otkeep_dand4_1 | CLK & A & B & C & D | 11 | 13.763 | and4_1 | 8.7584 |
| otkeep_dor4_1 | CLK & (A \| B \| C \| D) | 11 | 13.763 | or4_1 | 7.5072 |
| otkeep_dao21_1 | CLK & (A1 & A2 \| B1) | 10 | 12.512 | a21o_1 | 7.5072 |
| otkeep_ckdrv_4 | A | 8 | 10.01 | clkbuf_4 | 7.5072 |
| otkeep_dand4_2 | CLK & A & B & C & D | 17 | 21.27 | and4_2 | 10.0096 |
| otkeep_dor8_2 | CLK & (A \| B \| C \| D \| E \| F \| G \| H) | 25 | 31.28 | or4_2 | 8.7584 |
| otkeep_dao22_1 | CLK & (A1 & A2 \| B1 & B2) | 11 | 13.763 | a22o_1 | 8.7584 |
| otkeep_doa22_1 | CLK & (A1 \| A2) & (B1 \| B2) | 11 | 13.763 | o22a_1 | 8.7584 |

The areas are the `area_um2` figures that `signoff run signoff/otkeep.toml`
prints in `make test` at 818d65d. The other cells of the first release are listed in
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

A drive of two fingers draws two copies of the one-finger network in
parallel between dyn and foot. Each copy has internal nodes of its own and
keeps the stack order of the one-finger pick, so that both fingers of an
input stand at the same depth in their stacks. Every finger is its own
edge, named after its input and finger as A_1 and A_2, so the dyn region
count stays true. Parallel edges between the same two nodes form one class
with a count, and the enumeration takes at most ten classes, so the
sixteen fingers of otkeep_dor8_2 are one class. otkeep_dand4_2 shares one
dyn region between both A fingers, and otkeep_dor8_2 has eight dyn regions
against nine in the rejected orientation.

reports/junctions.txt lists each cell's breaks, dyn and foot regions and
strip order, in both orientations where the pull-down has two. The
orientation study in doc/orientation.rst compares the dyn capacitance of
otkeep_dao21_1 and otkeep_doa22_1 with their rejected orientations.

Nets with more than one region are joined by trunks on three tracks: met1
over the n row (low), li in the channel row between the diffusions
(channel), and met1 on the grid line at y = 1.19 um in the channel row
(high), clear of the foot trunk over the n row. foot always takes the low
track, because the region beside the foot device cannot rise past the CLK
contact. Each other net takes the first track that fits, in the order
low, channel, high, and a net that finds none sends the choice back to the
nets before it. dyn counts as joined even with one region, because its path
to the p row crosses the channel. dyn's met1 riser from a channel trunk
may not cross a high trunk. A region of a high trunk rises to it in li, or
climbs in met1 from the top of its n strip where a channel trunk passes
over it, and then the low trunk runs near the VGND rail. A gate beside a
rising or climbing region, or under a channel or high trunk, takes its
poly contact above the channel. A pull-down that needs a fourth trunk is
refused with one error before anything is drawn.

otkeep_doa22_1 joins foot, n1 and dyn. In the chosen orientation foot
takes the low track, n1 the channel track and dyn, whose one region lies
under n1's channel trunk, climbs in met1 to the p row. In the rejected
orientation dyn takes the channel track over its two end regions, and n1
climbs to the high track.

The two fingers of an input that share a region take their poly contacts
in rows A and B and are joined by li, up the left finger's column and
along the right finger's row. Fingers apart, as in the folded stacks of
otkeep_dand4_2, are joined by met1 straps on the pin grid lines from row A
to row B, the innermost on the highest line, which each finger reaches by
a li stub in its own column. Under straps dyn must have a single region.
It rises in met1 from the top of its n strip to the grid line below row A
and leaves the pull-down between the last gate and the foot, and the
innermost pair reaches down to that line for its pin. A foot of two
fingers reads foot, CLK, VGND, CLK, foot with the precharge device above
the second, and an inverter of two fingers shares its X column between
them, joined over the channel by met1 as in otkeep_ckdrv_4.

## Contacts on shared diffusion

Neighbouring devices share the diffusion region between their gates. Their
contacts in that region merge into one only where both span the same
heights, and otherwise stand the contact spacing apart, because Magic fills
a merged contact area that is not a rectangle with too few cuts or finds no
room for any. The keeper is therefore centred on the inverter's pfet, and
both take the smaller of their two contact heights, so that they share one
VPWR contact. The precharge and keeper contacts on dyn stand apart, and so
do those of a pull-down device narrower than the foot device beside it.

## Keeper

The keeper holds dyn at VPWR while X is low. It comes in two forms, and
every pfet of either is a pfet_01v8_hvt from the kit's generator.

| form | `-keeper` | devices from dyn to VPWR |
|---|---|---|
| single | `W/L` | one pfet W wide and L long, gated by X |
| split | `split:W/L` | a pfet W wide and 0.15 um long gated by X, in series with a pfet W wide and L long gated by VGND |

The split form loads X with the short gate only, so it costs less delay
than a single pfet of the same strength. Its middle node is named keep.
The long device takes VGND from the rail through li under its gate
contact. In every candidate of the keeper study the split form took one
site more than the single form of the same size. The same W/L names
different strengths in the two forms, so each catalogue entry carries the
form with its size and each datasheet gives the form and the keeper's
measured current.

The keeper study (doc/keeper.rst) chose a single keeper for every drawn
cell, because the fastest split keeper of each cell was less than 10%
faster than the best single keeper on fewer sites, and the library spends
a site only for 10% of delay.

| cell | keeper |
|---|---|
| otkeep_dand2_1 | 0.84/0.65 |
| otkeep_dand4_1 | 0.84/0.8 |
| otkeep_dor4_1 | 0.84/0.65 |
| otkeep_dao21_1 | 0.84/0.65 |
| otkeep_dand4_2 | 1.0/0.65 |
| otkeep_dor8_2 | 1.0/0.65 |
| otkeep_dao22_1 | 0.84/0.65 |
| otkeep_doa22_1 | 0.84/0.65 |

The width is at least 0.42 um and the long device at least 0.65 um, and a
catalogue keeper is at least 0.84 um wide so that the planted fault that
halves it still draws a legal device. An unknown form, a size out of range
or a garbled value is refused with one error before anything is drawn.
doc/keeper.rst gives the keeper study that chose each cell's keeper.

## Tools

The flow needs these tools on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| Magic 8.3 | draws the cells with the kit's device generators and writes GDS and LEF |
| ngspice | characterisation, the pulse-width check, the orientation study, and simulation through `signoff` |
| KLayout Python module | reads the kit's GDS for the rule table |
| tclsh with tcltest | the characteriser and the unit tests |
| OpenROAD-flow-scripts under `FLOW_HOME`, with openroad and yosys | the block |
| Icarus Verilog | compiles the Verilog models in the specify tests |
| sky130A under `PDK_ROOT` | the process kit |

`make setup` installs the Debian packages that the flow uses (tcl, tcllib,
rsync, and patch for the planted bugs of the tests) and stops with a message when one of the other tools is missing. It
does nothing on a second run.

## Commands

| command | result |
|---|---|
| `make` | set-up, then every cell drawn with its GDS in build/gds and its LEF and schematic in lef/ and cells/ |
| `make test` | set-up, a rebuild of every cell from source into build/, the orientation study, the extraction, characterisation of every corner into build/lib with the unit tests, the hold-history sweep and its tests and the block and its tests beside it, `signoff run signoff/otkeep.toml` with the pulse-width check and the datasheet benches beside it, the fault matrix into build/faults, and the datasheet pages into build/datasheets; it prints signoff/pending and the wall time of each stage, and fails when any stage fails |
| `make rules` | reads the kit's cells again and rewrites tcl/rules.tcl |
| `make study` | draws otkeep_dao21_1 and otkeep_doa22_1 in both orientations under build/study, extracts them, runs the drc, lvs and abutment checks of `signoff` on all four and runs the orientation bench |
| `make study-test` | the study, then its tests in tests/study |
| `make history` | after `make extract`, sweeps the held inputs of the keeper-hold history of every domino cell at ff_125 into build/history/sweep.txt |
| `make history-test` | the sweep, then its tests in tests/history |
| `make sim CORNERS="tt_27 ss_125"` | extracts the cells and writes lib/ at the named corners, and the specify blocks when tt_27 is one of them |
| `make corners` | `make sim` at all five corners |
| `make pulse` | the second simulation of the minimum CLK-low width and the falling-data setup on lib/ |
| `make margins` | writes benches/margins.sp from the catalogue |
| `make noise` | writes benches/noise.sp from the catalogue |
| `make keeper` | draws, extracts and simulates every keeper candidate under build/keeper, runs the keeper fault matrix and the hand check, and writes doc/keeper.rst; its sessions run three at a time (`KEEPER_JOBS`), as one of otkeep_dor8_2 takes about 5 GB |
| `make faults` | after a whole signoff run, tabulates the fault matrix of the margin tests from its bench logs, runs the hand check and the noise hold under three histories, and writes doc/margins.rst, or the file that `OUT` names |
| `make datasheets` | after a whole signoff run, simulates every library cell beside its kit cell and writes doc/datasheets, or the folder that `OUT` names; `PART=runs` runs the benches alone, which need no signoff figure, and `PART=pages` writes the pages from those runs |
| `make block` | places and routes the block with OpenROAD-flow-scripts, checks that it keeps the library's cells, and copies it to build/block |
| `make reports` | after `make extract`, runs the study and the hold-history sweep and rewrites reports/junctions.txt, reports/orientation.txt and reports/hold_history.txt |

## Drawing a cell in Magic

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc otkeep.tcl
otkeep::cell dand2 -drive 1 -keeper 0.84/0.65
otkeep::views dand2_1
```

`otkeep::cell` builds the circuit from the catalogue, refuses a bad cell,
drive or size before anything is drawn, and draws the cell. `-keeper W/L`
and `-keeper split:W/L` override the keeper with a single or split one of
that size in um, under the cell's own name. `-orient flip` draws the
rejected orientation of the pull-down under the name with the suffix
`_flip`, for the orientation study only, and `-study TAG` draws a study
candidate under the name with the suffix `_TAG`. No device may be narrower
than 0.42 um and no keeper shorter than 0.65 um. The views of a rejected
orientation or a study candidate are written only under build/.
`otkeep::views` writes the GDS under
build/gds and the LEF and the schematic under the project root, or under the
folder that `-out` names. The LEF carries the cell's mcon cuts as
obstructions, which Magic 8.3.629 does not write, so that a router keeps
its own vias clear of them.

A cell may be drawn again in the same session, with the same or other
sizes, and the new drawing replaces the earlier one. `otkeep::views` fails
and writes no view of a cell when Magic reported feedback while drawing or
writing it, such as a contact area with no room for a cut. The error names
the cell and gives each entry's text and area.

tests/feedback.test draws every library cell and compares its LEF and
schematic with the committed ones and its GDS, with the dates of its
library and structure records zeroed, with the SHA-256 digest in
tests/cases/gds_digests.txt. `tclsh tests/digests.tcl build/gds CELL ...`
prints the digests of cells that `make rebuild` drew. A change that moves a
cell's geometry must write its digest again with the new views.

## Characterisation

`tclsh char/characterise.tcl` writes lib/otkeep__<corner>.lib, the whole
library at one corner, from ngspice runs of the netlists that `signoff
extract` writes to build/extracted. The models are the kit's
libs.tech/combined/sky130.lib.spice, and the corners come from
signoff/otkeep.limits.toml. Each cell at each corner runs in its own
worker with its own run folder under build/char and one ngspice session
with one thread. A deck takes the corner's section of that file by its
lines rather than by `.lib`, because ngspice reads every section of a file
that `.lib` names, which costs about 8 s a session. The pulse-width check
does the same. `-j` bounds the workers and defaults to the cores that
`nproc` reports. The transient options are those of the decks that
signoff writes.

| arc | condition |
|---|---|
| CLK rise to X rise | evaluate, at each point the slowest of the single paths and every input high |
| CLK fall to X fall | precharge, the data inputs held in the enabling state that slows it most |
| data rise to X rise | evaluate, at each point the slowest state of the other inputs that lets this input decide |
| minimum pulse width, CLK low | a search over the precharge width, the inputs falling at CLK's fall, at delays after it, or at their setups |
| setup of falling data, CLK rise | a search over the data's lead, the pin falling alone or with the other low inputs of a stack |
| A rise to X rise, A fall to X fall | otkeep_ckdrv_4 |

Tables have the kit's seven input slews from 0.01 to 1.5 ns and the seven
loads of the nearest kit cell's tables. Delay is measured between the 50 %
points and slew between 20 % and 80 % of VDD, with straight input ramps.
Each delay and pulse width is the simulated value plus 1 ps, rounded up to a
whole picosecond, so that a later simulation of the same arc never reads a
larger delay by rounding. The library header states both rules.

Seven copies of a cell, one for each load, share one transient, and each
transient runs every arc of the cell at one input slew. The slowest slew
runs first with a 10 ns window after each input ramp, and each faster slew
takes its window from the slower one's delays and slews. A window doubles
at most twice when an output has not settled or a measure has failed, and
then the run fails. Each point of an arc's tables takes the slowest of the
arc's side states at that slew and load, since the slowest state at one
slew need not be the slowest at another. The states run in rounds, round r
running state r of every arc that has more than r, and each round runs
from both histories. A data arc tries every state of the other inputs that
lets its pin decide. The CLK evaluate arc tries the single paths, each an
enabling vector that holds one minimal path alone, and every input high. A
single path may hold inputs off its path high where they open the top of
another stack, as B1 with A1 and A2 in otkeep_dao22_1, whose internal node
then loads dyn. In an OR every second high input closes a second path, so
its single paths are the minimal ones. With every input high the extra
paths add their charge to dyn before they help pull it down, which at a
slow CLK ramp can make it the slowest state. The CLK precharge arc takes
every input high, so that an eight-input OR needs nine candidates rather
than 255 (design review DR-11).

Every evaluate arc starts from the slowest legal history, and the
characteriser runs two for each. The previous evaluate was true. In the
late history the inputs stay high for 10 ns into the precharge, so that
every internal node charges from dyn through the stack, and the inputs
that the arc's state holds low fall 0.3 ns before CLK rises. In the low
history those inputs are low through the precharge and the others high,
so that the nodes above them charge and no falling gate couples them down.
Each delay, slew and energy of the tables is the greatest over the two
histories and the arc's side states. The contention instances of the
margins bench run both histories. Its keeper-hold instances start from
each cell's worst hold history, and its charge-sharing instances and the
noise bench from a discharged start (sections Margin tests and Noise
hold).

Pin capacitance is the charge drawn through the pin's source over its
swing while X stays still, at the fourth slew. Energy per arc is the
charge drawn from VPWR times VDD, less leakage and, on a rising output,
less the load's C V^2. Input pins carry the energy of an edge that leaves
X still. The data pins are measured during a precharge with the foot
still charged from the last data arc, and CLK after an unmeasured clock
pulse has discharged the foot, so that each is the energy of a cell that
keeps its state, as signoff's arcs check simulates it. Leakage is a DC operating point in four states, with CLK low or
high and the data inputs all low or all high.

A data input that falls must lead CLK's rise by its setup. The setup is
the least lead of the data's 50 % fall before CLK's 50 % rise for which X
stays below VDD/4 through that evaluate, with X at the lightest table
load. The previous evaluate was true with every input high, so that dyn
and every internal node start discharged. Two kinds of side state are
tried. In a single side state the other inputs take a state at CLK's fall
in which the falling pin alone decides, and at CLK's rise every input
rises that opens another stack above an input that stays low, which is
the worst charge sharing that the evaluate allows. In the other kind
every input stays high through the precharge, and the inputs low in one
stack fall together with the same lead, so that every pull-down finger
that they gate conducts while the foot turns on. This kind binds each
input that falls in it. Of all side states that bind a pin, the one that
needs the longest lead is written, so that the cell evaluates right when
any set of its inputs falls together, each meeting its own setup. The
setup is never below 0, because inputs may only rise during evaluate.
Each data pin has a setup_rising table of fall_constraint values over
three data slews and three CLK slews (0.01, 0.122 and 1.5 ns). Every point
is first tried at a lead of 0, and a point right there is written as 0.
Any other point is tried at the top of its bracket, where the pin is low
before CLK starts to rise and which must be right, and is then searched in
four steps of seven leads each.

The minimum CLK-low width is the least width for which every evaluate
after the short precharge is right, for every input timing that the
setups allow, but for the falls between the points at which the dropped
evaluates below run. The setups are therefore found first. Every input is high
for 10 ns while CLK is high, so that dyn and every internal node
discharge and X settles within 1 % of VDD. The run fails when X has not
settled. At the heaviest load a precharge that starts with X at 98 % of
VDD can pass where one after a settled X fails. Before the enabling
evaluate and one charge-sharing evaluate of each stack the inputs fall at
CLK's fall. In the enabling evaluate the inputs of the CLK arc's slowest
state at the fastest slew and the lightest load rise at CLK's 50 % rise,
and it is right when dyn ends below 10 % of VDD and X above half of it. In
a charge-sharing evaluate the inputs of one stack rise at CLK's 50 % rise.
Each side state of the setup search also has a late evaluate. At CLK's
fall the inputs take its precharge vector, the inputs that it drops stay
high into the precharge and fall each with its 50 % point its Liberty
setup before CLK's 50 % rise, and at CLK's 50 % rise the inputs rise that
open other stacks. This is the latest fall that the library allows, and
the precharge device then has to charge the foot and the internal nodes of
the stack along with dyn. A side state with every input high in precharge
runs at each of the three data slews of the setup table. A single side
state with inputs low in precharge runs at the fastest data slew, whose
fall keeps the pin high longest.

Each stack that raises an input also has dropped evaluates, the timing
that a cell sees when another domino stage drives its inputs. Every input
stays high into the precharge and falls with the fastest data slew, its
50 % point a delay after CLK's 50 % fall, or its setup before CLK's 50 %
rise where that is sooner. The inputs high in the stack rise again at
CLK's 50 % rise, unless their fall would not have ended by the start of
that rise. Until the inputs fall, the precharge device charges the
internal nodes along with dyn, so X falls later. Their falling gates then
couple the nodes below ground, and at CLK's rise the stack joins them to
dyn while X, the keeper's gate, may still be high. The width that a
dropped evaluate needs peaks at a delay from under 0.1 ns to about 1 ns,
later for a slower CLK slew, and drops back just after its peak. A stack
that raises no input, the stack of an OR, has no dropped evaluate.
Nothing joins dyn at its CLK rise, and its late evaluate, every input
falling at its setup, leaves the precharge device the least time.

The search first finds the least width for the other evaluates. It then
sweeps the dropped evaluates at that width, each stack at every multiple
of 0.1 ns below the delay at which every input falls at its setup, and at
that delay. Each evaluate of the sweep gives its margin, the least share
of VDD by which it clears its limits below. Around the two least margins
the sweep runs again 0.01 ns apart, up to the neighbouring points of the
first sweep. Where an evaluate is wrong, the search runs again upward from
that width with the three wrong evaluates of least margin alone, and the
sweep follows at the new width. The characterisation fails when an
evaluate of the fourth sweep is still wrong. The width therefore holds for
every fall of a stack's inputs on the 0.1 ns grid from CLK's fall to their
setups, and on the 0.01 ns grid within 0.1 ns of the two least margins.
Falls between these points are not simulated.

A charge-sharing, late or dropped evaluate is right when X, once it has
fallen below 10 % of VDD, stays below VDD/4 and dyn ends above 90 % of
VDD. X is at the heaviest table load, and the
search runs three steps of seven widths each up to 6 ns at the CLK slews
0.01, 0.122 and 1.5 ns. Every evaluate is judged 5 ns after CLK's rise
ends. Each verdict of the setup and width searches must clear its limit
by 0.5 % of VDD, five times the solver's relative tolerance, so that a
second simulation of the written value reads it right as well. signoff does not
judge this entry, because a low pulse on CLK leaves X = CLK & f where it
was. `tclsh checks/widths_setups.tcl` checks it with a second simulation at
ss_n40 and ss_125 for every domino cell, which must be right at the
Liberty width and wrong at 0.7 of it. Besides the evaluates of the search,
it runs each stack with its low inputs falling 0.3 ns after CLK's fall, or
at their setups where that is sooner, while its high inputs stay high. It
also runs the dropped evaluate at 0.3 ns of every stack, the stack of an
OR among them, and at two listed falls, 1.05 ns after CLK's fall for
otkeep_dand4_2 at ss_n40 with the 1.5 ns CLK slew and 0.15 ns after it for
otkeep_dand4_1 at ss_125 with the 0.122 ns CLK slew. The same script simulates the setup of
otkeep_dand4_1, otkeep_dao21_1 and otkeep_dor8_2 again at ss_n40, ss_125
and ff_125, in both kinds of side state. At a point whose setup s is above
0, every side state must be right at s and one must be wrong at 0.7 s. A
lead 30 % short of a setup of 0 does not exist, so there every side state
must be right at 0 and one must be wrong when the pin falls 1 ns after
CLK's rise has ended. The script derives the vectors from the function of
X in the Liberty, starts each deck from a DC solution with CLK and every
input high, and runs one deck for each width point and for the setup
points of each pin, at most `-j` at a time.

`tclsh char/specify.tcl` fills two marked regions of each Verilog model
from lib/otkeep__tt_27.lib. The specify block holds the delays at the
fourth slew and the fourth load, and a `$setup(negedge PIN, posedge CLK,
LIMIT)` line for each data pin, for simulators that run timing checks and
for signoff's range check. The setup limit is the table's value with both
slews at 0.122 ns. The same limits go into parameters at the top of the
model, because Icarus Verilog ignores timing checks. The functional body
is not generated and stays the independent statement of the cell's
function. Once X has risen in an evaluate it stays high until CLK falls,
as the circuit does, and X is x from a CLK rise that comes sooner than a
data pin's limit after its last fall until CLK falls again.

## Margin tests

benches/margins.sp runs the specification's three margin tests, keeper
hold, keeper contention and charge sharing, on every drawn domino cell in
one ngspice transient. `signoff run signoff/otkeep.toml` runs it at each
corner on the extracted netlists as the bench margins, and
benches/margins_post.tcl reads the contention figure's Liberty delay from
lib/otkeep__<corner>.lib at full precision. `make margins` generates the
deck from the catalogue.

Keeper hold starts from the worst legal history of each cell, fixed by its
physics (design review DR-25 and DR-26). A DC point in precharge has the
held inputs high, and they fall 0.3 ns before CLK rises. Where the
pull-down has a stack, the inputs below the tops of its stacks are held,
so that their fall drives the nodes under the top devices negative and the
top devices conduct from dyn. This holds B of otkeep_dand2_1, B, C and D
of the four-input AND cells, A1 of otkeep_dao21_1, A1 and B2 of
otkeep_dao22_1 and A1 and A2 of otkeep_doa22_1. An OR of single devices holds one input, whose
fingers charge the foot, and at CLK's rise the foot device pulls the foot
down and dyn with it through their coupling. Each input of an OR is held
in turn on an instance of its own, and the greatest droop counts. The
droop counts from VDD as the specification says. dyn as CLK starts to
rise is a figure of its own, with the library's rows precharge_CELL in
signoff/otkeep.toml, at least 99% of VDD at every corner, so that an
incomplete precharge is named as such (DR-27).

Keeper contention runs every evaluate arc through each single enabling
path, the CLK arc and the arc of each input that decides the path. It
also runs the other states that the characteriser tries, the CLK arc with
every input high and each input's arc in every state of the others that
lets it decide with more than one path held. Each runs from both of the
characteriser's histories at 0.01, 0.122 and 1.5 ns and the lightest
load. The figure is the greatest ratio of the delay to the
Liberty's delay of the same arc and point (section Characterisation).

`make history` confirms the choice. It holds every single input and every
set of all inputs but one of each drawn domino cell at ff_125, on the
netlists of `make extract`, once as drawn and once with the keeper's gate
tied to VPWR, and writes build/history/sweep.txt. tests/history then
checks that the bench's history droops at least as far as every other
subset. `make history-test` runs both, and reports/hold_history.txt holds
the sweep of the commit that it names.

Three patches in tests/faults plant the faults that the tests must face:
the keeper removed, the keeper's width halved and the foot removed. The
nine [[fault]] entries of the specification's tests in
signoff/otkeep.toml run each patch against one row, and the three entries
of each patch together run the bench at every corner. A tenth,
foot_removed_precharge, runs the foot removed against the precharge row of
otkeep_dor8_2, where a held input fights the precharge device hardest.
`make faults` reads those runs and signoff's own run of the clean design
rather than simulating the same trees again, sets every patch against
every test on every domino cell with the clean design alongside, checks
the no-keeper droop of otkeep_dor8_2 against a hand calculation, runs the
noise hold of otkeep_dor8_2 under three histories, and writes
doc/margins.rst, which describes each test and holds every figure.

## Noise hold

benches/noise.sp holds every input of every drawn domino cell at VDD/4,
the largest glitch that the specification lets a domino output pass to the
next stage, through a 1 us evaluate. The run starts from a DC point with
CLK and every input high, so that every node starts discharged. The
history does not matter here, because the least level of dyn is the steady
balance of the keeper and the pull-down at VDD/4, and doc/margins.rst
shows the same droop of otkeep_dor8_2 under three histories. The bench
prints the droop of dyn below VDD and the peak of X, each as a share of
VDD. The library's own bounds are a droop under 10% and a peak of X under
25% at every corner. signoff runs the deck as the bench noise, and the
bounds stand as the project's own rows noise_droop_CELL and noise_xpeak_CELL
in signoff/otkeep.toml, not in the locked specification. They are not
[[goal]] entries, because signoff's goals check reads only the figures that
other checks report and never sees a bench figure (design review DR-19).

Two [[fault]] entries plant the keeper removed against the droop of
otkeep_dor4_1 and the keeper halved against the droop of otkeep_dor8_2.
The foot is not removed on this bench, because it conducts through the
whole evaluate in which the noise acts. `make noise` generates the deck
from the catalogue.

## Datasheets

doc/datasheets holds one page for each cell of the library, generated by
`make datasheets` after a whole `signoff run signoff/otkeep.toml`. The
bench extracts each cell and its nearest kit cell of the same drive with
`signoff extract` and simulates both side by side, at tt_27 for the page
and at ss_n40 and ff_125 as extra columns. Each cell and corner runs in its
own ngspice session, at most `-j` at a time. otkeep_dor8_2 is also set
beside a static eight-input OR of two nor4_1 into one nand2_1, whose delay
is the slowest input and edge to X through both levels and whose area is
the sum of the three. Each page gives the
pins, delays at 1, 5 and 20 fF, energy per cycle switching and idle,
leakage, area, the keeper's form and its own current at ss_n40 and
ff_125, the margin and noise-hold figures, the minimum precharge width and
the setup of each data pin at tt_27, and says in plain words where the cell
is worse than its kit neighbour. The
kit cell's delays and energy on the bench are compared with the kit's own
Liberty on each page. The kit books part of the energy of an input edge on
the input pin's own internal_power tables and leaves it out of the
output's, so the Liberty figure is the sum of both.

The table gives the ratios of each cell to its kit cell at tt_27 and 5 fF,
from the datasheet stage of `.ci/run` at 400992b. A ratio above 1 is worse. An idle domino
cell still charges its CLK pin every cycle, while an idle static cell only
leaks, hence the idle energy ratios.

| cell | kit cell | delay, slowest input | delay, CLK | energy, switching | energy, idle | area |
|---|---|---|---|---|---|---|
| otkeep_dand2_1 | and2_1 | 1.13 | 1.12 | 2.67 | 5.31e+04 | 1.8 |
| otkeep_dand4_1 | and4_1 | 1.31 | 1.3 | 2.89 | 5.31e+04 | 1.57 |
| otkeep_dor4_1 | or4_1 | 0.378 | 0.372 | 2.07 | 2.55e+04 | 1.83 |
| otkeep_dao21_1 | a21o_1 | 1.02 | 1.03 | 2.04 | 3.79e+04 | 1.67 |
| otkeep_ckdrv_4 | clkbuf_4 | 0.995 |  | 1.02 | 1 | 1.33 |
| otkeep_dand4_2 | and4_2 | 0.828 | 0.813 | 2.85 | 5.28e+04 | 2.12 |
| otkeep_dor8_2 | or4_2 | 0.248 | 0.25 | 2.77 | 3.21e+04 | 3.57 |
| otkeep_dor8_2 | 2 nor4_1 + nand2_1 | 0.463 | 0.468 | 2.87 | 2.03e+04 | 1.92 |
| otkeep_dao22_1 | a22o_1 | 1.03 | 1.09 | 1.76 | 3.86e+04 | 1.57 |
| otkeep_doa22_1 | o22a_1 | 0.975 | 0.981 | 1.82 | 2.14e+04 | 1.57 |

## Block

block/otkeep_block.v is a small domino pipeline that places every cell of
the library in a real block. Eight kit flip-flops (dfrtn_1), clocked on the
falling edge, launch the data into the precharge. Eight domino cells
evaluate them, otkeep_dor8_2 taking all eight, two more evaluate the
first cells' outputs in the same evaluate, and ten flip-flops capture
the results at the falling edge.
otkeep_ckdrv_4 drives the whole clock net dclk, flip-flops included.

`make block` runs OpenROAD-flow-scripts on the sky130hd platform with the
committed LEF, the tt_27 Liberty and the GDS under build/gds added, and
NUM_CORES from `nproc`. block/keep.tcl runs before the floorplan. It
connects the supplies of every instance, because the flow's later
global_connect leaves a dont_touch instance unconnected, and then sets
every otkeep instance and the net dclk dont_touch, because the flow
removes buffers and otkeep_ckdrv_4 is one by function. Clock tree
synthesis is given the port's net only, since a tree on dclk would have to
cut a dont_touch net. block/check.tcl then reads 6_final.odb and fails
when a listed otkeep master has no instance or when the flow removed or
resized an instance of the netlist. It writes build/block/report.txt, and
the routed odb and GDS are copied to build/block for the routed check of
signoff. tests/block checks block/check.tcl on that block.

| otkeep cell | instances |
|---|---|
| otkeep_dand2_1 | 2 |
| otkeep_dand4_1 | 1 |
| otkeep_dor4_1 | 1 |
| otkeep_dao21_1 | 2 |
| otkeep_ckdrv_4 | 1 |
| otkeep_dand4_2 | 1 |
| otkeep_dor8_2 | 1 |
| otkeep_dao22_1 | 1 |
| otkeep_doa22_1 | 1 |

The die is 44.35 um square with a core of 41.86 by 38.08 um. The flow
keeps all 25 instances of the netlist as written. It adds 17
clkdlybuf4s50_1 buffers on the data and reset inputs and the outputs,
which it adds to every block's ports, and 24 tapvpwrvgnd_1 taps and fill.
These figures are from build/block/report.txt of `make test` at 43d9d15.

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
| char/ | the characteriser, its Liberty writer and the specify filler |
| benches/ | the margins, noise and orientation decks, the Tcl that writes the margins and noise decks, and the margins bench's post script |
| studies/ | the keeper study (keeper.tcl, with keeper_draw.tcl, keeper_faults.tcl, keeper_hand.tcl and keeper_probe.tcl), the orientation study (orientation.tcl) and the sweep of the keeper-hold history (hold_history.tcl) |
| checks/ | the project's own checks of what signoff does not judge: widths_setups.tcl, the second simulation of the minimum CLK-low widths and the falling-data setups, and fault_matrix.tcl, the fault matrix of the margin tests |
| scripts/ | flow steps: the cell build run by Magic, the rule-table reader, set-up, the stage timer, the junction report and the datasheet bench |
| common/ | the Tcl that the above share: the Liberty, TOML and text readers, the reST writer, the commit reader, the option loop, ngspice sessions, measure parsing and the job pool |
| cells/, lef/, verilog/, lib/ | committed schematics, LEF abstracts, Verilog models and Liberty at each corner |
| block/ | the block's structural Verilog, SDC, flow configuration and the scripts that keep and check the library's cells |
| signoff/ | sign-off configuration, locked limits, the pending list, and study.toml, which lists the study's cells for `signoff extract` and for the drc, lvs and abutment checks of `make study`, and is never signed off |
| reports/ | generated reports, each naming the command and commit that made it |
| doc/ | design review table, the margin tests, the datasheets, the keeper and orientation studies and the CI budget |
| tests/ | tcltest suites, cases and fixtures, the fault patches in tests/faults, and digests.tcl, which writes the GDS digests of tests/cases/gds_digests.txt that tests/feedback.test compares with every cell it draws; tests/study holds the study's suite, run by `make study-test`, and tests/history the sweep's, run by `make history-test`, with its listed misses in tests/history/misses.txt |

build/ holds GDS, logs and sign-off runs and is never committed.
