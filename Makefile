PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
STAGE = scripts/stage

# base:drive of every cell drawn so far
CELLS = dand2:1 ckdrv:4

export PYTHON_EXE

.PHONY: all setup rules cells test unit rebuild signoff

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

test: setup
	rm -f build/stages.txt
	$(STAGE) unit $(MAKE) --no-print-directory unit
	$(STAGE) rebuild $(MAKE) --no-print-directory rebuild
	$(STAGE) signoff $(MAKE) --no-print-directory signoff
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@cat build/stages.txt

unit:
	tclsh tests/all.tcl

# views rebuilt from source under build/, for [[rebuilt]] to compare
rebuild:
	rm -rf build/gds build/lef build/cells
	CELLS="$(CELLS)" OUT=build $(MAGIC) scripts/build_cells.tcl </dev/null > build/rebuild.log 2>&1 || { cat build/rebuild.log; exit 1; }

signoff:
	signoff run signoff/otkeep.toml
