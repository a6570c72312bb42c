PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
STAGE = scripts/stage

# base:drive of every cell drawn so far, base:drive:flip for the rejected orientation
CELLS = dand2:1 dand4:1 dor4:1 dao21:1 ckdrv:4 dand4:2 dor8:2 dao22:1 doa22:1
LIBRARY = $(foreach cell,$(CELLS),otkeep_$(subst :,_,$(cell)))

# the OpenROAD block
FLOW_HOME ?= /opt/orfs/flow
BLOCK_FLOW = build/block/flow
BLOCK_RESULTS = $(BLOCK_FLOW)/results/sky130hd/otkeep_block/base

# corners of signoff/otkeep.limits.toml, and characterisation workers
ALL_CORNERS = tt_27 ss_n40 ss_125 ff_n40 ff_125
CORNERS = $(ALL_CORNERS)
JOBS = $(shell nproc)

# The keeper study's session of otkeep_dor8_2 at one corner holds its
# sixteen candidates and takes about 5 GB, and the five corners start
# together, so three workers keep the study within 24 GB.
KEEPER_JOBS = 3

export PYTHON_EXE

.PHONY: all setup rules cells test unit rebuild extract sim corners char history history-test block block-test pulse margins noise faults datasheets study study-test keeper reports signoff

all: setup cells

setup: build/setup.done

build/setup.done: scripts/setup.sh
	scripts/setup.sh
	mkdir -p build && touch $@

rules:
	$(PYTHON_EXE) scripts/read_rules.py --kit sky130A --out tcl/rules.tcl

# committed views in place, GDS under build/gds
cells: setup
	CELLS="$(CELLS)" OUT=. $(MAGIC) scripts/build_cells.tcl </dev/null

# The unit tests, the hold-history sweep and the block read what the
# characterisation reads and write apart from it, so they run beside it.
# The pulse check and the datasheet runs run beside signoff at a lower
# priority, in the cores that signoff leaves idle while its last faults run
# their corners one by one, and the pages follow signoff.  The study
# redraws and extracts two library cells, so it runs alone before the
# extraction.
test: setup
	rm -f build/stages.txt
	$(STAGE) rebuild $(MAKE) --no-print-directory rebuild
	$(STAGE) study $(MAKE) --no-print-directory study-test
	$(STAGE) extract $(MAKE) --no-print-directory extract
	$(STAGE) char $(CHARACTERISE) & char=$$!; \
	$(STAGE) unit $(MAKE) --no-print-directory unit && \
	$(STAGE) history $(MAKE) --no-print-directory history-test && \
	$(STAGE) block $(MAKE) --no-print-directory block-test; side=$$?; \
	wait $$char && [ $$side -eq 0 ]
	$(STAGE) pulse nice -n 10 $(MAKE) --no-print-directory pulse & pulse=$$!; \
	$(STAGE) datasheet-runs nice -n 10 $(MAKE) --no-print-directory datasheets PART=runs & runs=$$!; \
	$(STAGE) signoff $(MAKE) --no-print-directory signoff; side=$$?; \
	wait $$pulse; pulse=$$?; wait $$runs; runs=$$?; \
	[ $$side -eq 0 ] && [ $$pulse -eq 0 ] && [ $$runs -eq 0 ]
	$(STAGE) faults $(MAKE) --no-print-directory faults OUT=build/faults/margins.rst
	$(STAGE) datasheets $(MAKE) --no-print-directory datasheets PART=pages OUT=build/datasheets/pages
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@cat build/stages.txt

unit:
	tclsh tests/all.tcl

# views rebuilt from source under build/, for [[rebuilt]] to compare
rebuild:
	rm -rf build/gds build/lef build/cells
	mkdir -p build
	CELLS="$(CELLS)" OUT=build $(MAGIC) scripts/build_cells.tcl </dev/null > build/rebuild.log 2>&1 || { cat build/rebuild.log; exit 1; }

signoff:
	signoff run signoff/otkeep.toml

# netlists that signoff simulates, from the GDS under build/gds
extract:
	signoff extract signoff/otkeep.toml $(LIBRARY)

# the margin tests' deck, generated from the catalogue for the domino cells
margins:
	tclsh benches/margins.tcl --cells "$(filter-out otkeep_ckdrv_%,$(LIBRARY))"

# the noise-hold deck, generated from the catalogue for the domino cells
noise:
	tclsh benches/noise.tcl --cells "$(filter-out otkeep_ckdrv_%,$(LIBRARY))"

# one page a central cell beside its kit neighbour, after a whole signoff
# run has given the areas and margin figures; PART=runs runs the benches
# alone, and PART=pages writes the pages from those runs
datasheets:
	tclsh scripts/datasheets.tcl -j $(JOBS) $(if $(OUT),--out $(OUT)) $(if $(PART),--part $(PART))

# every planted fault against every margin test on every domino cell, with
# the clean design alongside, read from the last whole signoff run and
# written to doc/margins.rst
faults:
	tclsh checks/fault_matrix.tcl $(if $(OUT),--out $(OUT))

# committed Liberty of the named corners, and the specify delays with tt_27
sim: extract
	tclsh char/characterise.tcl -j $(JOBS) --corners "$(CORNERS)" --out lib
	$(if $(filter tt_27,$(CORNERS)),tclsh char/specify.tcl)

corners:
	$(MAKE) --no-print-directory sim CORNERS="$(ALL_CORNERS)"

# Liberty of every corner rebuilt under build/lib, for [[rebuilt]]
CHARACTERISE = tclsh char/characterise.tcl -j $(JOBS) --out build/lib

char: extract
	$(CHARACTERISE)

# the keeper hold of every domino cell at ff_125 from each single held input
# and each set of all inputs but one, on the netlists of make extract, and
# the test that the margins bench's history droops the most
history:
	tclsh studies/hold_history.tcl -j $(JOBS)

history-test: history
	tclsh tests/all.tcl tests/history

# every library cell placed and routed by OpenROAD-flow-scripts on sky130hd,
# from the GDS under build/gds and the committed LEF and tt_27 Liberty
block:
	rm -rf $(BLOCK_FLOW) build/block/6_final.odb build/block/6_final.gds
	mkdir -p $(BLOCK_FLOW)
	$(MAKE) -C $(BLOCK_FLOW) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		OTKEEP_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/$(BLOCK_FLOW) NUM_CORES=$(JOBS) \
		> $(BLOCK_FLOW)/flow.log 2>&1 || { tail -40 $(BLOCK_FLOW)/flow.log; exit 1; }
	BLOCK_ODB=$(BLOCK_RESULTS)/6_final.odb BLOCK_VERILOG=block/otkeep_block.v \
		BLOCK_CELLS="$(LIBRARY)" BLOCK_REPORT=build/block/report.txt \
		openroad -no_init -exit block/check.tcl
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

block-test: block
	tclsh tests/all.tcl tests/block

# the minimum CLK-low width and the falling-data setup of the committed
# Liberty, simulated again
pulse:
	tclsh checks/widths_setups.tcl --lib lib

# dao21_1 and doa22_1 in both orientations under build/study, the rejected
# ones never library cells
study: setup
	mkdir -p build/study
	CELLS="dao21:1 dao21:1:flip doa22:1 doa22:1:flip" OUT=build/study $(MAGIC) scripts/build_cells.tcl </dev/null > build/study/draw.log 2>&1 || { cat build/study/draw.log; exit 1; }
	signoff extract signoff/study.toml otkeep_dao21_1 otkeep_dao21_1_flip otkeep_doa22_1 otkeep_doa22_1_flip
	signoff run signoff/study.toml --only drc,lvs,abutment
	tclsh studies/orientation.tcl --out build/study/orientation.txt

study-test: study
	tclsh tests/all.tcl tests/study

# keeper candidates of every domino cell under build/keeper, never library
# cells, and doc/keeper.rst from their figures
keeper: setup
	tclsh studies/keeper_faults.tcl -j $(JOBS) --out build/keeper/faults.txt
	tclsh studies/keeper_hand.tcl --cell otkeep_dor4_1 --corner ff_125 --out build/keeper/hand.txt
	tclsh studies/keeper.tcl -j $(KEEPER_JOBS) --magic "$(MAGIC)"

# committed reports, from source and from the runs of the study and of the
# hold-history sweep, which needs the netlists of make extract
reports: study history
	tclsh scripts/junctions.tcl reports/junctions.txt
	cp build/study/orientation.txt reports/orientation.txt
	cp build/history/sweep.txt reports/hold_history.txt
