SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CELLS := ota rarray tune_dac bias rarray_plain shift shift_code shift_down inject compar
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CONFIG := signoff/orrery_tune.toml

.PHONY: all netlists schematics sim test unit signoff cells crossings tune-mismatch thd-mismatch autotune-mismatch rules model model-corners model-sweeps plots clean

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

sim: netlists layout
	signoff sim $(CONFIG) compare --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# both configurations run at once and even when one fails, so one CI run shows
# every verdict; the array's short runs fill the cores while the filter's longest
# runs finish
signoff: netlists layout
	status=0; \
	signoff run signoff/rarray.toml > build/signoff_rarray.log 2>&1 & rarray=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$rarray || status=1; \
	cat build/signoff_rarray.log; \
	exit $$status

test: unit rules model signoff

cells: netlists
	@mkdir -p build/cells
	cp build/rarray.spice build/rarray_plain.spice benches/cell_compare.spice build/cells/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cells/
	cd build/cells && ngspice -b cell_compare.spice | tee cell_compare.log | grep -E '^cubic_'

# real-number model, its testbench run once for each corner file
MODEL_CORNERS ?= tests/cases/model_corner.sv $(wildcard model/corners/*.sv)

model:
	@[ -n "$(strip $(MODEL_CORNERS))" ] || { echo "MODEL_CORNERS names no corner file"; exit 1; }
	@mkdir -p build/model
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	  name=$$(basename "$$corner" .sv); \
	  echo "$$corner"; \
	  if iverilog -g2012 -o build/model/$$name.vvp "$$corner" model/orrery_tune.sv model/orrery_tune_tb.sv; then \
	    timeout 120 vvp -n build/model/$$name.vvp | tee build/model/$$name.log || status=1; \
	    grep -qx PASS build/model/$$name.log || status=1; \
	  else \
	    status=1; \
	  fi; \
	done; \
	exit $$status

# layout: Magic reads a .mag left from an earlier run instead of drawing the
# cell again, so every run starts in an empty folder
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

all: layout

layout: build/layout/rarray.gds

build/layout/rarray.gds: layout/rarray.tcl layout/fix_gds.py
	rm -rf build/layout/magic
	mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/rarray.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^rarray size' build/layout/magic/magic.log || { echo "magic wrote no rarray"; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py build/layout/magic/rarray.gds $@

layout-png: build/layout/rarray.gds
	$(PYTHON_EXE) layout/png.py $< doc/rarray_layout.png

# LU.b and the wide-metal spaces, measured by the project's own script
rules: build/layout/rarray.gds
	$(PYTHON_EXE) tools/rules.py build/layout/rarray.gds

# longer runs outside CI; each writes its log into build/ and its folder of runs
JOBS ?= 6
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
comma := ,
CROSSINGS := ff_hot_low,ss_cold_swapped,ss_hot_swapped,ff_cold_swapped,ff_hot_swapped

crossings: netlists layout
	signoff sim make/extra.toml stability startup dnl tune thd --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings 2>&1 | tee build/crossings.log
	signoff sim make/rarray_extra.toml ratio --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings_rarray 2>&1 | tee build/crossings_rarray.log

tune-mismatch: netlists layout
	signoff sim make/extra.toml tune dnl --corner tt,ff_cold --samples 30 -j $(JOBS) --out build/tune-mismatch 2>&1 | tee build/tune-mismatch.log

autotune-mismatch: netlists layout
	signoff sim $(CONFIG) autotune --corner tt,ff_cold --samples 30 -j $(JOBS) --out build/autotune-mismatch 2>&1 | tee build/autotune-mismatch.log

thd-mismatch: netlists layout
	signoff sim $(CONFIG) thd --corner $(CORNERS) --samples 30 -j $(JOBS) --out build/thd-mismatch 2>&1 | tee build/thd-mismatch.log

# the model's corner files, written by the model bench at every corner and kept in model/corners
model-corners: netlists layout
	signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/model-corners 2>&1 | tee build/model-corners.log
	@mkdir -p model/corners
	for corner in $(subst $(comma), ,$(CORNERS)); do \
	  cp build/model-corners/spec/model/$$corner/orrery_tune_corner.sv model/corners/$$corner.sv; \
	done

# corner frequency of every code at every corner, from the model
model-sweeps:
	$(PYTHON) tools/model_sweeps.py build/model-sweeps model/corners/*.sv 2>&1 | tee build/model-sweeps.log

# the datasheet's plots, from a sign-off run of the filter (RUN) and the model sweeps
RUN ?= build/signoff/orrery_tune
plots:
	$(PYTHON) tools/plots.py $(RUN) build/model-sweeps doc

clean:
	rm -rf build
