CELLS := ota rarray tune_dac bias rarray_plain
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CONFIG := signoff/orrery_tune.toml

.PHONY: all netlists schematics sim test unit signoff cells crossings clean

all: netlists

netlists: $(CELLS:%=build/%.spice) schematics

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/%.spice: cells/%.sch
	@mkdir -p build "$(HOME)/.xschem"
	$(XSCHEM) -o build -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; exit 1; }

# these schematics are typed out from cells/*.cir; signoff compares them with the committed ones
TYPED := rarray tune_dac rarray_plain
schematics: $(TYPED:%=build/schematics/%.sch)

build/schematics/%.sch: cells/%.cir tools/schematic.py
	@mkdir -p build/schematics
	$(PYTHON) tools/schematic.py $< $@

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

clean:
	rm -rf build
