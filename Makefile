# ------------------------------------------------------------------------------
# Makefile  LEWT netlists, logic, demo conversion and checks
# ------------------------------------------------------------------------------

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := lewt_bias_core lewt_mirror_bank lewt_integrator lewt_comparator lewt_power
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlists demo check clean

all: demo

netlists: $(NETLISTS)

# xschem needs its user folder, and a memory undo buffer when runs overlap
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  --preinit 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf build
