PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# the Python packages that the tests and the benches' scripts import, in a virtual environment of
# the project's own (a system Python may refuse a plain pip install); first on PATH, so that
# every python3 that make and the sign-off's bench scripts start is this one
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CELLS := lynqor_bias lynqor_vref lynqor_core lynqor_zbuf lynqor_obuf lynqor_trim
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv netlist eye test records clean plots model-params model-eye layout-png overload-plots

all: netlist

netlist: $(NETLISTS) build/netlist/lynqor.spice

# the macro's LVS netlist: the top's blocks without its estimated resistors, loads and junctions
build/netlist/lynqor.spice: spice/lynqor.spice scripts/lvsnet.py $(NETLISTS)
	python3 scripts/lvsnet.py spice/lynqor.spice $(NETLISTS) -o $@

# xschem fails without a user folder, and runs started together need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest numpy matplotlib
	touch $@

# main job: the whole front end with the PRBS7 photocurrent at typical; prints the eye figures and
# writes a small eye plot
EYE_RUN := build/signoff/lynqor.sim.eye/spec/eye/tt
eye: venv netlist layout
	signoff sim signoff/lynqor.toml eye --corner tt
	python3 scripts/eye_plot.py --file $(EYE_RUN)/eye.txt --output build/eye_tt.png

# datasheet plots (doc/tz_corners.png, zin.png, noise_density.png, yr_impedance.png,
# eye_worst.png) from the curves that the last whole sign-off run left in its spec folder
plots: venv
	python3 scripts/plots.py build/signoff/lynqor/spec --output doc

# the model's parameter files, one a corner: the 50 uA sets that the model bench of the last whole
# sign-off run wrote (benches/model.py); generated, and committed in model/params/
MODEL_RUN := build/signoff/lynqor/spec/model
CORNERS := tt ss_hot ss_cold ff_cold
model-params:
	for c in $(CORNERS); do cp $(MODEL_RUN)/$$c/params_$$c.txt model/params/$$c.txt || exit 1; done

# the model's long PRBS7 eye with seeded input noise at each corner (model/lynqor_eye.sv, 10,160
# bits at 500 Mb/s, 0 to 100 uA), measured by scripts/model_eye.py: figures in
# build/model_eye/CORNER.log, eye plots beside them; make -j4 model-eye runs the corners together
model-eye: $(CORNERS:%=build/model_eye/%.log)

build/model_eye/%.log: model/params/%.txt model/lynqor.sv model/lynqor_eye.sv scripts/model_eye.py | $(VENV)/.done
	@mkdir -p $(@D)
	iverilog -g2012 -s lynqor_eye -Plynqor_eye.PARAMS=\"$<\" -Plynqor_eye.FILE=\"$(@D)/$*.txt\" \
	  -Plynqor_eye.CORNER=\"$*\" -o $(@D)/$*.vvp model/lynqor.sv model/lynqor_eye.sv
	vvp -n $(@D)/$*.vvp > $(@D)/$*.vvp.log
	python3 scripts/model_eye.py --file $(@D)/$*.txt --png $(@D)/$*.png > $@.tmp
	mv $@.tmp $@
	@echo "model eye, $*:"; cat $@

# what CI runs: netlists and the drawn blocks from source, the own tests, the whole sign-off of
# each configuration (every drawn block's alone, then the front end's), then the open items.
# signoff run ends in SIGNOFF OPEN (exit 0) while everything that fails stands in signoff/pending
JOBS ?= 8
BLOCK_CONFIGS := $(sort $(wildcard signoff/lynqor_*.toml))
test: venv netlist layout wireloads
	python3 -m pytest -q tests
	status=0; for config in $(BLOCK_CONFIGS) signoff/lynqor.toml; do \
	  signoff run $$config -j $(JOBS) || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# record runs outside CI (Gm, loop gain, noise parts, offset groups, crossings, MZ's floor,
# supply rejection and overload at tt and ss_cold)
records: venv netlist layout
	JOBS=$(JOBS) bash scripts/records.sh

# doc/overload_tt.png and doc/overload_ss_cold.png from the overload runs that make records left
overload-plots: venv
	for c in tt ss_cold; do python3 scripts/overload_plot.py --dir build/signoff/records/overload_$$c/spec/overload/$$c \
	  --output doc/overload_$$c.png --title "O through a 50-bit burst at 300 uA and 1 mA, $$c" || exit 1; done

clean:
	rm -rf build

# the pictures of the drawn blocks in the datasheet, doc/CELL_layout.png (KLayout, the kit's
# layer colours)
layout-png: layout
	for cell in $(DRAWN) lynqor; do klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds \
	  -rd png=doc/$${cell}_layout.png || exit 1; done

# the drawn blocks: Magic runs each layout/CELL.tcl (over layout/lynqor_lib.tcl) and writes
# build/layout/ (cells, GDS and the isolated wells' sizes); one after another, since the blocks
# share the kit's PCells there
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN := $(filter-out lynqor_lib lynqor,$(basename $(notdir $(wildcard layout/lynqor*.tcl))))
.PHONY: layout wireloads
layout: build/layout/.drawn

# then the macro over them (layout/lynqor.tcl): its cell, GDS and LEF, the straps' resistances
build/layout/.drawn: $(DRAWN:%=layout/%.tcl) layout/lynqor.tcl layout/lynqor_lib.tcl
	rm -rf build/layout
	for cell in $(DRAWN) lynqor; do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null || exit 1; \
	  test -s build/layout/$$cell.mag && test -s build/layout/$$cell.gds || exit 1; done
	test -s build/layout/lynqor.lef && test -s build/layout/straps.txt
	touch $@

# the top's estimated wire loads against the macro's extraction (scripts/wireloads.py): signoff
# extracts each block and the macro (LVS and Magic's netlist, seconds each); fails on a low one
wireloads: netlist layout
	for cell in $(CELLS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/lynqor_macro.toml lynqor
	python3 scripts/wireloads.py spice/lynqor.spice build/extracted/lynqor.spice \
	  $(CELLS:%=build/extracted/%.spice)
