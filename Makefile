PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := lynqor_bias lynqor_vref lynqor_core lynqor_zbuf lynqor_obuf lynqor_trim
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# xschem fails without a user folder, and runs started together need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

clean:
	rm -rf build
