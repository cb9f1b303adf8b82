CELLS := ota rarray tune_dac bias rarray_plain
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CONFIG := signoff/orrery_tune.toml

.PHONY: all netlists schematics sim test unit signoff cells crossings rules clean

all: netlists

netlists: $(CELLS:%=build/%.spice) schematics

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/%.spice: cells/%.sch
	@mkdir -p build "$(HOME)/.xschem"
	$(XSCHEM) -o build -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; exit 1; }

# the regular cells' schematics are typed out by their own scripts; signoff compares them with these
schematics: build/schematics/rarray.sch build/schematics/rarray_plain.sch build/schematics/tune_dac.sch

build/schematics/rarray.sch build/schematics/rarray_plain.sch &: cells/rarray.py cells/sheet.py
	@mkdir -p build/schematics
	$(PYTHON) cells/rarray.py build/schematics

build/schematics/tune_dac.sch: cells/tune_dac.py cells/sheet.py
	@mkdir -p build/schematics
	$(PYTHON) cells/tune_dac.py build/schematics

sim: netlists
	signoff sim $(CONFIG) compare --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: unit signoff

cells: netlists
	@mkdir -p build/cells
	cp build/rarray.spice build/rarray_plain.spice benches/cell_compare.spice build/cells/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cells/
	cd build/cells && ngspice -b cell_compare.spice | tee cell_compare.log | grep -E '^cubic_'

# LU.b and the wide-metal spaces, measured by the project's own script
rules:
	$(PYTHON_EXE) tools/rules.py build/layout/rarray.gds

clean:
	rm -rf build
