PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := lynqor_bias lynqor_vref lynqor_core lynqor_zbuf lynqor_obuf lynqor_trim
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist eye test clean

all: netlist

netlist: $(NETLISTS)

# xschem fails without a user folder, and runs started together need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# main job: the whole front end with the PRBS7 photocurrent at typical; prints the eye figures and
# writes a small eye plot
EYE_RUN := build/signoff/lynqor.sim.eye/spec/eye/tt
eye: netlist
	signoff sim signoff/lynqor.toml eye --corner tt
	python3 scripts/eye_plot.py --file $(EYE_RUN)/eye.txt --output build/eye_tt.png

# what CI runs: netlists from source, the own tests, the whole sign-off, then the open items.
# signoff run ends in SIGNOFF OPEN (exit 0) while everything that fails stands in signoff/pending
JOBS ?= 8
test: netlist
	python3 -m pytest -q tests
	signoff run signoff/lynqor.toml -j $(JOBS); status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
