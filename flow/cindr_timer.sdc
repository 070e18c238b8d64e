# ---------------------------------------------------------------------------
# cindr_timer.sdc  Constraints of the fault timer
# ---------------------------------------------------------------------------

current_design cindr_timer

# Clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# lor and en are synchronised and rel = en & ~fault is combinational from
# the en pin. Each side of a port path is given a fifth of the period. The
# outside register is assumed to take no hold credit from the outputs.
set inputs  [get_ports {rst_n en lor}]
set outputs [get_ports {rel fault}]

set_input_delay  -clock clk -max [expr {0.20 * $period}] $inputs
set_input_delay  -clock clk -min [expr {0.05 * $period}] $inputs
set_output_delay -clock clk -max [expr {0.20 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
