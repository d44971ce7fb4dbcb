# ------------------------------------------------------------------------------
# Makefile  LEWT netlists, logic, demo conversion and checks
# ------------------------------------------------------------------------------

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := lewt_bias_core lewt_mirror_bank lewt_integrator lewt_comparator lewt_power
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
DRAWN    := lewt_bias_core lewt_mirror_bank
LAYOUTS  := $(patsubst %,build/layout/%.gds,$(DRAWN))
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists layout pictures demo crossings long-conversions datasheet test check clean

all: demo

build: netlists layout logic-cosim

netlists: $(NETLISTS)

# xschem needs its user folder, and a memory undo buffer when runs overlap
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  --preinit 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Layout of the drawn cells
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

# Magic names the top cell after the path given to save, so it runs in the
# output folder and the script saves by the bare cell name
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "Magic wrote no $@"; exit 1; }

# layout pictures for the README, committed with their script
pictures: $(patsubst %,doc/%_layout.png,$(DRAWN))

doc/%_layout.png: build/layout/%.gds doc/plots/layout_png.py
	$(PYTHON_EXE) doc/plots/layout_png.py $< $@ "make pictures from layout/$*.tcl"

# ------------------------------------------------------------------------------
# 128-cycle conversions at tt, 1.8 V, 27 C
# ------------------------------------------------------------------------------

demo: build
	signoff sim signoff/lewt.toml channel --corner tt --at temp=27
	@cat build/signoff/lewt.sim.channel/spec/channel/tt_temp_27*/post.log

# ------------------------------------------------------------------------------
# Crossing corners, outside CI, into doc/crossings.md
# ------------------------------------------------------------------------------

crossings: build
	signoff/crossings/run.sh

# ------------------------------------------------------------------------------
# 4096-cycle conversions, outside CI, into doc/long_conversions.md
# ------------------------------------------------------------------------------

# about 75 minutes a run at Gear 5 ns and 45 minutes at 20 ns, one core each;
# CYCLES shortens the runs, as in make long-conversions CYCLES=1024 JOBS=4
JOBS   ?= 4
CYCLES ?= 4096

long-conversions: build build/ctl_4096.vvp
	JOBS=$(JOBS) CYCLES=$(CYCLES) signoff/long/run.sh

# the logic at full length, with the bench's bit log beside it
build/ctl_4096.vvp: rtl/lewt_control.sv benches/long_monitor.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P lewt_control.N=4096 -o $@ $^

# ------------------------------------------------------------------------------
# Datasheet curves, outside CI, into doc/plots
# ------------------------------------------------------------------------------

# about 35 minutes on 3 cores; DATASHEET_STEPS picks steps, as in
# make datasheet DATASHEET_STEPS="frontend transfer"
DATASHEET_STEPS ?=

datasheet: netlists layout
	doc/plots/datasheet.sh $(DATASHEET_STEPS)

# ------------------------------------------------------------------------------
# Tests of the project's own measurements, then sign-off
# ------------------------------------------------------------------------------

test:
	tclsh tests/run.tcl

check: build test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

include rtl/logic.mk
