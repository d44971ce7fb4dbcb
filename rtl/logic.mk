# =============================================================================
# logic.mk : lewt_control builds, testbenches and flow
# =============================================================================
#
# Include from the top Makefile, or run from the repository root with
# make -f rtl/logic.mk TARGET.

LOGIC_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOGIC_BUILD  := $(LOGIC_ROOT)/build/logic
LOGIC_RTL    := $(LOGIC_ROOT)/rtl/lewt_control.sv
LOGIC_MODEL  := $(LOGIC_ROOT)/model/lewt_channel_model.sv
LOGIC_PARAMS ?= $(LOGIC_ROOT)/rtl/tb/params
CELL_MODELS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ROUTED       := $(LOGIC_ROOT)/build/flow/results/sky130hd/lewt_control/base/6_final.v

.PHONY: logic-cosim logic-bench logic-reset logic-flow logic-flow-test logic-gate-bench model-params

# -----------------------------------------------------------------------------
# d_cosim build
# -----------------------------------------------------------------------------
# Transistor benches run 128-cycle conversions, so the d_cosim build sets N.
logic-cosim: $(LOGIC_ROOT)/build/ctl.vvp

$(LOGIC_ROOT)/build/ctl.vvp: $(LOGIC_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -P lewt_control.N=128 -o $@ $(LOGIC_RTL)

# -----------------------------------------------------------------------------
# Testbenches
# -----------------------------------------------------------------------------
# The channel model reads one parameter file per temperature from LOGIC_PARAMS.
# The bench writes its copies with unequal dem states into LOGIC_BUILD.
logic-bench:
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $(LOGIC_BUILD)/bench.vvp $(LOGIC_RTL) $(LOGIC_MODEL) \
	    $(LOGIC_ROOT)/rtl/tb/lewt_control_tb.sv
	vvp -n $(LOGIC_BUILD)/bench.vvp +lewt_param_dir=$(LOGIC_PARAMS) +lewt_scratch_dir=$(LOGIC_BUILD) > $(LOGIC_BUILD)/bench.log; status=$$?; cat $(LOGIC_BUILD)/bench.log; \
	    [ $$status -eq 0 ] && grep -q '^failures = [0-9]*$$' $(LOGIC_BUILD)/bench.log

logic-reset:
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $(LOGIC_BUILD)/reset.vvp $(LOGIC_RTL) $(LOGIC_ROOT)/rtl/tb/lewt_control_reset_tb.sv
	vvp -n $(LOGIC_BUILD)/reset.vvp > $(LOGIC_BUILD)/reset.log; status=$$?; cat $(LOGIC_BUILD)/reset.log; \
	    [ $$status -eq 0 ] && grep -q '^unknown_outputs = [0-9]*$$' $(LOGIC_BUILD)/reset.log

# The routed netlist names its modulator port bit, a keyword of SystemVerilog,
# so it is read under the 1364-2005 keyword set.
logic-gate-bench:
	mkdir -p $(LOGIC_BUILD)
	{ echo '`timescale 1ns / 1ps'; echo '`begin_keywords "1364-2005"'; cat $(ROUTED); echo '`end_keywords'; } \
	    > $(LOGIC_BUILD)/routed.v
	iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC_BUILD)/gate.vvp \
	    $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(LOGIC_BUILD)/routed.v \
	    $(LOGIC_MODEL) $(LOGIC_ROOT)/rtl/tb/lewt_control_tb.sv
	vvp -n $(LOGIC_BUILD)/gate.vvp +lewt_param_dir=$(LOGIC_PARAMS) +lewt_scratch_dir=$(LOGIC_BUILD) > $(LOGIC_BUILD)/gate.log; status=$$?; cat $(LOGIC_BUILD)/gate.log; \
	    [ $$status -eq 0 ] && grep -q '^failures = [0-9]*$$' $(LOGIC_BUILD)/gate.log

# The bench's parameter files are copied from a model bench run at tt, 1.8 V,
# as make datasheet DATASHEET_STEPS=model leaves it.
MODEL_RUN ?= build/datasheet/model_tt/spec/model/tt_temp_27

model-params:
	@for pair in m40:-40 27:27 85:85; do \
	    name=$${pair%%:*}; temp=$${pair#*:}; source=$(MODEL_RUN)/params_1.8_$$temp.txt; \
	    test -s $(LOGIC_ROOT)/$$source || { echo "no $$source"; exit 1; }; \
	    { echo "# copied by make model-params from $$source"; cat $(LOGIC_ROOT)/$$source; } \
	        > $(LOGIC_PARAMS)/tt_$$name.txt; \
	done

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------
logic-flow:
	$(LOGIC_ROOT)/flow/run_flow.sh

logic-flow-test:
	$(LOGIC_ROOT)/tests/test_flow_figures.sh
