# =============================================================================
# constraint.sdc : 1 MHz timing constraints for lewt_control
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
create_clock -name clk -period 1000.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set inputs  [list [get_ports start] [get_ports offset*] [get_ports bit] [get_ports rst_n] [get_ports dem]]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_transition 1.5 [get_ports clk]
set_load 0.02 $outputs

# Inputs come from registers on the rising edge. The bit arrives from the
# comparator latch and is captured on the falling edge, so it has 500 ns.
set_input_delay  -clock clk -max 200.0 $inputs
set_input_delay  -clock clk -min 1.0   $inputs
set_output_delay -clock clk -max 200.0 $outputs
set_output_delay -clock clk -min 0.0   $outputs

set_max_transition 1.5 [current_design]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
