# Coorbit self-test constraints

current_design coorbit_bist

# Clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# Macro inputs
# The macro captures a, din and we at the rising edge. They leave on the falling edge, so setup has
# half a period. Setup and hold of the macro's input latches are each taken as 1 ns.
set macro_inputs [get_ports {a[*] din[*] we}]
set_output_delay -clock clk -max 1.0 $macro_inputs
set_output_delay -clock clk -min -1.0 $macro_inputs

# Macro outputs
# dout is valid at most 6 ns after the rising edge of a read and is compared at the next falling edge.
# It may start to move right after the rising edge.
set macro_outputs [get_ports {dout[*]}]
set_input_delay -clock clk -max 6.0 $macro_outputs
set_input_delay -clock clk -min 0.0 $macro_outputs

# Chip logic
# start and rst_n come from registers on the rising edge of clk, and the results go to such registers.
# The logic on the far side is given a fifth of the period.
set chip_inputs [get_ports {start rst_n}]
set chip_outputs [get_ports {busy done pass fail_addr[*]}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $chip_inputs
set_input_delay -clock clk -min 0.0 $chip_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs
